* Ovelta whole-converter bench drives
* Supplies from {vdd}, VREF through 50 Ohm and 1 nH, the clock (1 MHz, high
* 250 ns = track) with 100 ps edges through a kit inverter, reset pulsed from
* 0.1 to 0.5 us and again for 0.4 us from trst2 (set by the deck, beyond its
* run where one reset is enough), inputs inps/inns (set by the deck) through
* 200 Ohm each, and a kit inverter on every output pin. Conversion n samples
* at 1.25 + n us and its code comes out with dvalid at 2 + n us.

.include ../cells/ovelta.spice

* solver settings for the converter
* The decks start from zero (uic) and pulse the logic's reset: the operating
* point of a latch-filled circuit with floating switch nodes does not
* converge. rshunt (1 Tohm, under 1 uV a cycle on the top nodes) ties the
* floating switch nodes. chgtol 1e-15 lets the truncation-error test see the
* few-fF nodes of the comparator clock chain, so no long step spans a clock
* edge and no Newton solve runs into NaN; reltol stays 1e-4 (see the design
* failures on 'timestep too small').
.options reltol=1e-4 chgtol=1e-15 rshunt=1e12

* supplies and reference
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vrefl 50
LREF vrefl vref 1n

* clock and reset through kit inverters
VCLK clkb 0 PULSE({vdd} 0 1u 100p 100p 250n 1u)
XCLK clk clkb vdda 0 sg13g2_inv_1
VRST rstb 0 PWL(0 0 0.1u 0 0.1001u {vdd} 0.5u {vdd} 0.5001u 0
+ {trst2} 0 {trst2+0.1n} {vdd} {trst2+0.4u} {vdd} {trst2+0.4u+0.1n} 0)
XRST rst_n rstb vdda 0 sg13g2_inv_1

* input source impedance
RINP inps inp 200
RINN inns inn 200

XADC inp inn vref clk rst_n dout4 dout3 dout2 dout1 dout0 dvalid vdda vddd 0 ovelta

* output pin loads
XL4 l4 dout4 vddd 0 sg13g2_inv_1
XL3 l3 dout3 vddd 0 sg13g2_inv_1
XL2 l2 dout2 vddd 0 sg13g2_inv_1
XL1 l1 dout1 vddd 0 sg13g2_inv_1
XL0 l0 dout0 vddd 0 sg13g2_inv_1
XLV lv dvalid vddd 0 sg13g2_inv_1
