* Ovelta whole-converter bench drives
* Supplies from {vdd}, VREF through 50 Ohm and 1 nH, the clock (1 MHz, high
* 250 ns = track) with 100 ps edges, reset pulsed from 0.1 to 0.5 us and
* again for 0.4 us from trst2 (set by the deck, beyond its run where one
* reset is enough), inputs inps/inns (set by the deck) through 200 Ohm each.
* Conversion n samples at 1.25 + n us and its code comes out with dvalid at
* 2 + n us. clk and rst_n enter only the logic's input bridge and the output
* pins are bridge outputs, so the decks carry no inverters on them: a kit
* inverter on each cost 16 devices in every time point and changes no code.

.include ../cells/ovelta.spice

* solver settings for the converter
* The decks start from zero (uic) and pulse the logic's reset: the operating
* point of a latch-filled circuit with floating switch nodes does not
* converge. rshunt (1 Tohm, under 1 uV a cycle on the top nodes) ties the
* floating switch nodes. These decks judge code counts, timing and power,
* so they take reltol 1e-3, abstol 100 pA and vntol 10 uV (far below an
* LSB's 31 mV and the uA currents that the power row reads), with gear and
* chgtol 1e-15, and their tran lines limit the step to 1 ns: without that
* limit, the trapezoidal rule, chgtol 1e-14 or reltol 1e-3 let the steps
* along the comparator clock's slow ready node grow to the 2 ns limit until
* one spans the clock chain, and whole dc runs stopped (design failures,
* 'Cost of a conversion cycle', attempts 15 to 27). The tap check includes
* this file and restates the precise setting after it.
.options method=gear reltol=1e-3 chgtol=1e-15 abstol=1e-10 vntol=1e-5 rshunt=1e12

* supplies and reference
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vrefl 50
LREF vrefl vref 1n

* clock and reset
VCLK clk 0 PULSE(0 {vdd} 1u 100p 100p 250n 1u)
VRST rst_n 0 PWL(0 {vdd} 0.1u {vdd} 0.1001u 0 0.5u 0 0.5001u {vdd}
+ {trst2} {vdd} {trst2+0.1n} 0 {trst2+0.4u} 0 {trst2+0.4u+0.1n} {vdd})

* input source impedance
RINP inps inp 200
RINN inns inn 200

XADC inp inn vref clk rst_n dout4 dout3 dout2 dout1 dout0 dvalid vdda vddd 0 ovelta
