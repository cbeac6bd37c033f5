Design review
=============

The plan was reviewed before any circuit was drawn: the specification and the
plan were read, concrete cases were worked by hand and with small behavioural
loops, and no circuit was simulated then. The table keeps each finding that
held, with its failing case, its severity, the fix that the design carries (or
the reason for none), and the test or run that covers it now. Rows 11 to 14
come from a second reading of the plan.

A covering entry names a row of ``signoff/ovelta.limits.toml`` (run by
``signoff run signoff/ovelta.toml``), a bench under ``benches/``, or an own
test under ``tests/``. Where the covering part is not built yet, the entry
says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Summing C1 and C2 after the trial code keeps only
       C_T/(C_T + C1 + C2) = 0.64 of the input: +0.5 V reads as 0.32 V.
     - serious
     - The top switch opens, C1 and C2[sel] share charge with the top nodes
       while the transmission gates still hold the bottom plates on the
       input, the sum opens, then the gates open and the trial code starts.
       The sum switches in ``ovelta_fir`` close only once the top-switch gate
       is low.
     - Rows dc_mean, function and function_tt (input gain shows as level
       error); the model test of unit input gain comes with the model
       (pending).
   * - 2
     - Clearing the loop at every end code leaves 1.2% of samples unshaped at
       -1 dBFS (ideal SNDR 91 to 61 dB); with no clamp at all an overload
       grows the residue without bound.
     - serious
     - The copy is skipped only from the third consecutive end code on. A
       skipped copy leaves the OTA in reset and the write switches open, and
       marks C1 and C2[sel] empty, so their next sums are left out
       (delta = 0 exactly).
     - ``tests/ctrl/tb_ovelta_ctrl.sv`` checks the rule; the model runs at
       -1 dBFS and at +1.2 V come with the model (pending).
   * - 3
     - The copy-error budget was spent on static gain and settling before
       injection and parasitics were counted.
     - serious
     - The 3% is split: static 1%, settling 0.5%, injection 0.5%, parasitics
       0.5%, margin 0.5%.
     - Bench ``copy`` prints err_pct with its static, settling and hold
       parts (row copy_error at every corner).
   * - 4
     - 12 fF units miss the SNDR row on 6-12% of seeds.
     - serious
     - Units of cap_cmim 4.4 x 4.4 um (29.7 fF, sigma 0.23%), each its own
       instance in ``ovelta_cdac``.
     - ``ovelta_cdac``; bench ``cdac`` prints the group capacitances of the
       first three mismatch seeds; row sndr comes with the model (pending).
   * - 5
     - At ff 85 C the OTA's NMOS input leaves saturation at 0.5 LSB residues.
     - serious
     - V_GS,n >= 0.25 V at ff 85 C, or split gates.
     - Bench ``copy`` at the fast corner with +-0.5 LSB residues (row
       copy_error).
   * - 6
     - Write-open, OTA reset and tracking on one edge: a reset 0.3 ns early
       corrupts the held delta by 16%.
     - serious
     - The logic gives the levels at the clock rise and the cells order the
       edges: ``ovelta_fir`` closes the OTA reset only once every write-switch
       gate is low (and a write switch only once the reset gate is low), the
       drivers' enable falls at once, and the sampler's gate buffer rises
       5 to 10 ns late, so the gates close last.
     - Bench ``copy`` reads the held value just before the next sum
       (hold_pct); ``tests/ctrl/tb_ovelta_ctrl.sv`` checks the levels at each
       event.
   * - 7
     - The OTA's reset configurations were not benched.
     - minor
     - ota_loop measures both reset loads.
     - Row ota_reset_pm.
   * - 8
     - Top-node leakage near 0 V at the fast corner loses about 1 mV.
     - minor
     - None yet. The top switch is a transmission gate of 0.13 um devices
       (3 um NMOS, 6 um PMOS), chosen for its on-resistance at mid-rail at
       the slow corner, so its off-state leakage at the fast corner is what
       the model's leakage parameter must carry.
     - The leakage bench that feeds the model comes with the model (pending).
   * - 9
     - C2 = 6.2 units put the zeros at 7.6 kHz.
     - minor
     - C2 from c2 = cos^2(theta) with the extracted C_p (6.25 units in the
       first cut).
     - The model's known-NTF test (pending).
   * - 10
     - The CI run count rests on an unmeasured cost per cycle.
     - minor
     - The converter decks save only the nodes they need and cap the time
       step; the cost per cycle is measured.
     - README, the cost per cycle and the CI time of the recorded run.
   * - 11
     - No circuit times the ordered switch edges: a delay written in RTL
       vanishes in synthesis, and a reset released 1 ns late after routing
       removes at least 5% of the residue while every row passes.
     - serious
     - The RTL has no delays, and every ordered pair of switch edges is an
       interlock inside one cell or a signal returned from the cell that
       holds the earlier switch. In ``ovelta_fir`` the top switch closes
       for a copy only once the OTA reset is fully open (the logic's ts
       stays low until the clock rise when a copy is made), a write switch
       closes only once the reset is fully open, the reset closes only once
       every write switch is open, and a sum switch closes only once the top
       switch is open. ``ovelta_fir`` returns son, high while any sum switch
       is on, and the sampler keeps its gates closed while son is high. The
       drivers' enable falls at once and the sampling gates close 3 to 7 ns
       later (delays in the cells).
     - Bench ``order`` (row switch_order, every corner): the smallest margin
       of each ordered pair with simultaneous commands and with the sampler
       commanded 1 ns before the sums; ``tests/ctrl/tb_ovelta_ctrl.sv``
       checks the event order of the RTL.
   * - 12
     - Comparator and OTA offset widen the residue beyond 0.5 LSB; with 20 mV
       the residue reaches 51 mV and the copy may compress, unshaped, while
       the copy bench stops at 0.5 LSB and the model uses one gain.
     - serious
     - The comparator's input pair (6/0.6 um) and latch are sized for an
       offset sigma of at most 4 mV (2.55 to 2.84 mV over 12 samples at each
       corner). The copy bench copies residues up to +-(0.5 LSB + 12 mV),
       12 mV being 3 sigma of that limit, in both orders, and prints the copy
       gain of each. The OTA's own offset is cancelled by its unity-gain
       reset. The model's measured delta-against-r curve comes with the model.
     - Rows comp_offset_sigma (sigma <= 4 mV) and comp_offset (every sample
       within 12 mV), 12 samples; row copy_error over the whole residue range.
   * - 13
     - A FIR that sums the C2 written in the last cycle instead of two cycles
       ago gives a stable first-order loop whose DC means pass every row,
       while the in-band noise rises to 64.8 dB SNDR.
     - serious
     - Bench ``taps`` measures the top-node step at each sum of conversions
       3 to 9 after reset against c1 r[n-1] - c2 r[n-2], the residues read on
       the top nodes of the two conversions before, with input levels set so
       that r[n-1] and r[n-2] differ in sign. The logic test fails a swapped
       C2 half in the RTL.
     - Row tap_check (every corner) and its planted fault, a FIR whose C2
       sum switches take the other half's gates (``tests/faults``);
       ``tests/ctrl/tb_ovelta_ctrl.sv`` (select decode in the RTL).
   * - 14
     - A constant-gm bias stuck in its zero-current state settles to 98% of
       its leakage at once, so the start-up row passes a dead converter.
     - serious
     - Bench ``startup`` takes the running-state current from a second bias
       copy that a bench kick starts, checks it against 100 to 500 nA, and
       prints t_settle_us = 1000 when the bias under test does not reach 98%
       of it.
     - Row bias_startup at every corner.
