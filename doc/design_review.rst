Design review
=============

The plan was reviewed before any circuit was drawn: the specification and the
plan were read, concrete cases were worked by hand and with small behavioural
loops, and no circuit was simulated then. The table keeps each finding that
held, with its failing case, its severity, the fix that the design carries (or
the reason for none), and the test or run that covers it now. Rows 11 to 14
come from a second reading of the plan, rows 15 to 23 from the review of the
first transistor cut, rows 24 to 27 from the review of the revised OTA
plan, rows 28 to 30 from the runs of the revised OTA, and rows 31 to 40
from the review of the corner-closed schematic and the first drawn core
(its findings 24 to 33, in order).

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
       0.5%, margin 0.5%. Not held part by part: the settling part at slow
       is 4.5%; C_F is pre-compensated (drawn 4.8% small) and the settled
       gain then lies 2.0 to 3.2% above 8 over the corners, so the whole
       error, not each part, is within 3%.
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
       first cut; 5.75 units on the schematic with C_F drawn 4.8% small,
       set by the taps run).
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
       for a copy only once the OTA reset is fully open and a slow reset-off
       level has risen, about 11 ns later at tt, so that the last plates have
       settled (the logic's ts stays low until the clock rise when a copy is
       made), a write switch
       closes only once the reset is fully open, the reset closes only once
       every write switch is open, and a sum switch closes only once the top
       switch is open. ``ovelta_fir`` returns son, high while any sum switch
       is on, and the sampler keeps its gates closed while son is high. The
       drivers' enable falls at once and the sampling gates close 3 to 7 ns
       later (delays in the cells); the logic holds the plate commands
       through the clock-high half, so no plate moves while the write
       switches open.
     - Bench ``order`` (row switch_order, every corner): the smallest margin
       of each ordered pair with simultaneous commands and with the sampler
       commanded 1 ns before the sums; ``tests/ctrl/tb_ovelta_ctrl.sv``
       checks the event order of the RTL.
   * - 12
     - Comparator and OTA offset widen the residue beyond 0.5 LSB; with 20 mV
       the residue reaches 51 mV and the copy may compress, unshaped, while
       the copy bench stops at 0.5 LSB and the model uses one gain.
     - serious
     - The comparator's input pair (8.5/0.85 um) and latch are sized for an
       offset sigma of at most 4 mV. The copy bench copies residues up to
       +-(0.5 LSB + 12 mV), 12 mV being 3 sigma of that limit, in both
       orders, and prints the copy
       gain of each. The OTA's own offset is cancelled by its unity-gain
       reset. The model's measured delta-against-r curve comes with the model.
       Over 40 samples at tt (``signoff sim signoff/ovelta.toml comp
       --corner tt --samples 40``) the first sizes (6/0.6 um pair) read
       3.70 to 4.29 mV sigma, though 12 samples had read 2.64 mV; the pair
       is now 8.5/0.85 um and the latch twice its area, 3.16 mV sigma and
       9.71 mV worst over 40 samples (``doc/design_failures.md``).
     - Rows comp_offset_sigma (sigma <= 4 mV) and comp_offset (every sample
       within 12 mV), 12 samples; row copy_error over the whole residue range.
   * - 13
     - A FIR that sums the C2 written in the last cycle instead of two cycles
       ago gives a stable first-order loop whose DC means pass every row,
       while the in-band noise rises to 64.8 dB SNDR.
     - serious
     - Bench ``taps`` measures the top-node step at each sum of conversions
       3 to 9 after reset against c1 r[n-1] - c2 r[n-2], the residues read on
       the top nodes of the two conversions before as the top switch's p
       gate starts to fall for the copy, with input levels set so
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
   * - 15
     - The first-cut OTA's loaded open-loop gain is 35 to 39 dB, so the copy
       keeps 0.815 to 0.850 of the residue (copy_error 15 to 19.6%).
     - serious
     - A telescopic current-reuse stack with split AC-coupled gates (PMOS tail
       shared by both sides, PMOS input and cascode, NMOS cascode and
       input): 54 to 58 dB of loaded gain. The copy error fell to 4.8%
       (tt), 13.2% (slow) and 4.6% (fast); the write caps charged through
       the conversion, a tail branch of 116 nA and C_F drawn 4.8% small
       (with C1 and C2 scaled to keep the taps) bring it to 2.22, 2.07 and
       2.50%; the attempts are in ``doc/design_failures.md``.
     - Row copy_error at every corner (static, settling and hold parts
       printed); ``ota_loop`` prints the loaded gain a_db.
   * - 16
     - The power row had 0.07 uW of margin, the OTA drawing 7.9 to 8.5 of
       11.93 uW.
     - serious
     - The OTA draws 3.9 uA at tt (2.4 uA at slow, 6.5 uA at fast), within
       the 4.5 uA budget; the larger comparator adds about 0.2 uW.
     - Row power; the split by block in the README from named runs.
   * - 17
     - The OTA's NMOS input ran in strong inversion, and comparator offsets
       of -10 to +7.6 mV widened the residue beyond what the copy bench
       covered.
     - serious
     - See row 12 for the offset. The OTA's NMOS input is 10/1 um in weak inversion at
       every corner.
     - Rows comp_offset_sigma, comp_offset and copy_error.
   * - 18
     - Two switch orders were races between logic outputs (0.15 to 0.49 ns).
     - serious
     - See row 11.
     - Row switch_order (bench ``order``).
   * - 19
     - The copy bench measured in cycle 1 while the CMFB still settled at
       slow (19.6% there, about 15.5% settled).
     - serious
     - The copy bench runs nine warm-up conversions before it measures,
       copies each residue in both orders and prints each copy gain.
     - Bench ``copy`` (row copy_error).
   * - 20
     - dvalid rose with dout, so a receiver latching on dvalid had no setup.
     - serious
     - dout changes at the clock rise and dvalid rises at the next clock
       fall: 250 ns of setup and 750 ns of hold at 1 MS/s.
     - ``tests/ctrl/tb_ovelta_ctrl.sv`` (setup and hold at every edge);
       ``benches/codes.tcl`` prints setup_ns and hold_ns of every converter
       deck; row dvalid_setup on the staircase run.
   * - 21
     - ``ota_loop`` built its own switches and forced the CMFB node, so the
       phase-margin rows did not simulate the FIR cell.
     - serious
     - ``ota_loop`` instantiates ``ovelta_fir`` with DC control levels and
       no forced node.
     - Rows ota_pm, ota_cm_pm and ota_reset_pm.
   * - 22
     - Whole-converter runs stopped with 'timestep too small' at slow and
       fast (a NaN restart after a long step across a clock edge).
     - serious
     - chgtol 1e-15 in every deck that simulates the converter, and the
       sarclk's ready node integrated on a 30 fF MIM unit; the code-count
       decks take reltol 1e-3 with the step limited to 1 ns, the precision
       benches reltol 1e-4 (settings that stopped whole runs are recorded
       in ``doc/design_failures.md``).
     - Rows function and dc_mean at every corner, dc_mean on both seeds.
   * - 23
     - The converter deck cost 17 to 19 s of CPU a cycle, about 27 s with the
       solver fix, against 6 s.
     - serious
     - Fewer devices and points: leaner drives and drivers, five comparator
       firings a cycle (the FIR times its own sum), non-locked decks
       shortened, and the code-count decks' looser setting (row 22) take
       the device evaluations of a short tt deck to 0.54 of those of
       commit 14a5ec9, still above the budget (27 attempts recorded in
       ``doc/design_failures.md``).
     - ``cpu_s_per_cycle`` printed by the staircase run in CI; the CI time
       in the README; ``signoff/pending`` (cpu_per_cycle).
   * - 24
     - An OTA gm of 80 uS gives 1.2 to 1.4% settling at slow with wcs
       capacitors.
     - serious
     - Not reached: the copy loop crosses at 1.01 MHz at slow (1.42 MHz at
       tt) with the OTA at 4.41 uA at tt, because the constant-gm bias
       carries 0.63 of the cell's tt current there and the coupling
       capacitors keep 0.8 to 0.87 of the gm; the copy's settling part at
       slow is 4.5%. The copy row is met instead by C_F drawn 4.8% small,
       which centres the copy gains of the three corners (0.97 to 1.02):
       2.22, 2.07 and 2.50% at tt, slow and fast; C1 and C2 are scaled to
       match, so the taps stay at c1 and c2.
     - Row copy_error at every corner (settling part printed); row
       tap_check.
   * - 25
     - Per-side PMOS tails would leave the PMOS inputs no differential gm.
     - serious
     - One PMOS tail is shared by both sides and the reset-type CMFB acts
       on its gate.
     - ``ota_loop`` (loaded gain).
   * - 26
     - Split gates biased in reset leave the OTA offset in the copy, 9.2
       times itself on every delta.
     - serious
     - The unity-gain reset is closed through the coupling capacitors
       themselves: flying capacitors hold each gate at out minus a stored
       vcm - vbn or vcm - vbp, so the top node settles where the side's
       currents balance, offset included, and the copy returns to it.
     - Bench ``copy`` (row copy_error) on nominal devices only; on mismatch
       samples only the three-sample runs at tt in ``doc/design_failures.md``
       (2.22, 3.39 and 3.60% against 8 r on commit 3e74663; the OTA side
       leaves up to 2.0 mV on the held delta, four attempts), not in CI;
       ``signoff/pending`` (copy_mismatch).
   * - 27
     - The 6 s budget had no path through tolerances.
     - serious
     - The solver setting stays as in row 22; cost is cut through devices
       and points only (see row 23).
     - As row 23.
   * - 28
     - ``ota_loop`` broke the reset loops at the virtual ground only. The
       flying level shifts close a second path from each output to its
       input gates inside ``ovelta_ota``, which stayed closed, so
       ota_reset_pm was the margin of the virtual-ground path with that path
       closed, not of the whole loop: with flying capacitors 1.5 times
       larger the figure read 110 instead of 75 deg at tt, and with three
       times larger the loop gain no longer crossed unity.
     - serious
     - Every path of the reset loop leaves from the OTA output, so
       ``ota_loop`` also reads the whole loop there by Blackman's formula: a
       test current into the outputs with the loop closed and with the four
       input gates held, differential and common mode, with and without the
       top node. ota_reset_pm is the worse of the two breaks: 61.6, 77.8
       and 58.3 deg at tt, slow and fast (whole loop without the top node).
     - Row ota_reset_pm (reset_whole_pm_deg and reset_vg_pm_deg printed);
       ``doc/design_failures.md``.
   * - 29
     - The write switches closed at the end of conversion onto C1 and C2a
       that still held the last delta (copy bench) or the top-node level
       left by the sum (converter), so the copy first undid that charge and
       its gain depended on the signal before: at slow a -0.25 LSB copy read
       1.045 after a -0.69 LSB one against 0.87 to 0.90 otherwise.
     - serious
     - The write switches close at the first comparator rise, once every
       sum switch is open (FIR interlock on the sum-on level), so the caps
       charge to the OTA's reset level through the conversion; the reset
       gate closes only once every write switch is open at the clock rise
       and holds itself while the caps charge.
     - Bench ``copy`` (both orders, gain per copy); row switch_order (sum
       off to write on, write off to reset on);
       ``tests/ctrl/tb_ovelta_ctrl.sv`` (write switches at the first rise,
       reset released only with them closed).
   * - 30
     - The OTA's floating input-gate nodes take their charge from the
       power-up state and settle over about five copies, so the first sums
       after power-up err by up to 9.5% (tt) and 14.9% (slow); the taps deck
       reset the logic at power-up and so mixed this transient into a row
       about the taps after reset.
     - minor
     - A logic reset leaves those charges alone. The taps deck converts four
       cycles after power-up, then resets the logic and checks the sums
       after that reset; the power-up transient is stated in the README.
     - Row tap_check (every corner).
   * - 31
     - The first drawn core is wired through channels, a router in all but
       name: every net on its own Metal3 track, so the FIR's written nodes
       carry 50 to 280 fF (C1/C_F and C2/C_F 38 to 44% off), an OTA output
       couples 7.7 fF onto its own AC-coupled gate (loaded gain 43.8 to
       45.4 dB against 54), and the cells take 9,023 and 28,445 um^2. The
       OTA's own configuration could not pass either: its ota_loop took
       the schematic FIR and bias.
     - serious
     - The OTA's configuration judges the OTA alone: ``ota_alone`` loads it
       with kit capacitors and switches equal to the FIR's and the CDAC's
       and biases it through a kit mirror (57.40 / 57.96 / 55.89 dB on the
       schematic against ota_loop's 57.38 / 57.95 / 55.87); ``ota_caps``
       prints its output-to-gate and gate-to-gate capacitances. The redraw
       along the signal is begun with the FIR's capacitor array
       (``layout/ovelta_fir_new.tcl``: columns C2b C1 C2a C_F | C_F C2a C1
       C2b at a 5 um pitch, dummy ring, 1.9% and 3.2% wiring on c1p and
       c2ap before the switches); the OTA is not redrawn yet.
     - Rows ota_gain (``signoff/ovelta_ota.toml``, extracted) and fir_ratio
       (``signoff/ovelta_fir.toml``, extracted), both open with the first
       cut in ``signoff/pending`` (layout_ota, layout_fir).
   * - 32
     - The schematic drew one wide finger where the layout draws several;
       with the kit's PSP one 20 um finger carries 36% less current per um
       than 5 um fingers (extracted OTA 5.23 uA against 4.41 uA).
     - serious
     - Every MOS of ovelta_ota and ovelta_fir and the sampler's devices of
       4 um and more carry their fingers (ng, w the total), with the
       junctions the kit computes for them; the OTA resized to 4.49 uA at tt (tail
       branch 0.48 um, vbn replica 0.38 um, vbnc replica 9 um long, PMOS
       inputs 4 x 4 um), C1 and C2 1.2% larger (11.99 and 5.82 units) so
       the taps centre between slow and fast (``doc/design_failures.md``,
       'Wide single fingers in the OTA schematic', 'Fingers moved the taps
       at slow').
     - ``ota_loop`` current and gain at tt, slow and fast; every converter
       row (CI).
   * - 33
     - On mismatch samples the copy mixes gain and offset: 2.22 to 3.60%
       against 8 r while the gain is the nominal one; a rule on the gain
       alone would pass a failed offset store (tens of mV).
     - moderate
     - The copy bench writes each held delta with its residue and
       ``benches/copyfit.tcl`` fits each cap's copy as a line, 8 g r + o,
       printing g, o, the worst residual and o's DC shift (o/8 of the
       span); g within 1% of the nominal run's gain and the magnitude of o within 4 mV on
       the three samples at tt.
     - Rows copy_gain_seeds, copy_offset_seeds and copy_gain_ref;
       ``tests/copyfit``.
   * - 34
     - README, design-failure notes and benches too long to read (results
       section 110 lines of run history, notes 945 lines, one note 150,
       twelve copies of one measure block in the copy bench).
     - moderate
     - The README is the front page (what, diagram, results table with each
       figure's run, how to run, sign-off, layout); each note is symptom,
       cause, fix and run, the attempts in tables; the copy bench and the
       others loop over their cases.
     - Reading.
   * - 35
     - Codes after reset and after a clock stop: the floating gates take
       about five copies to settle after power-up, and a clock stopped long
       enough for them to leak does the same.
     - minor
     - Stated for the datasheet (README, Results): after a logic reset
       conversions 0 and 1 find C1 and C2 marked empty and are not shaped;
       the sum of conversion 2 errs 1.79% at tt against 1.91 to 2.29% for
       conversions 3 to 9 (taps deck read from conversion 2, outside CI,
       commit 0e571f8), so the codes are shaped from conversion 2. After
       power-up the floating gates take about five conversions (row 30).
       A clock stop at 85 C is not measured yet.
     - Row tap_check (conversions 3 to 9 after a reset, every corner);
       ``signoff/pending`` (clock_stop).
   * - 36
     - CI margin once the core is extracted: the extracted core adds
       coupling capacitors to every converter time point, and the switch
       order margin was 0.040 ns at fast.
     - minor
     - The code-count decks' setting and the FIR's sum handshake took the
       cost to 0.539 of the device evaluations of a cycle (attempts in
       ``doc/design_failures.md``, 'Cost of a conversion cycle'); the
       extracted core is not in the converter yet.
     - The CI log's cost a cycle (CPU and device evaluations);
       ``signoff/pending`` (cpu_per_cycle); row switch_order on the
       schematic (0.093 ns at fast on commit 94bb5ea).
   * - 37
     - A 2 fF output-to-gate budget still costs 6 to 14 dB of gain: each
       output's coupling onto its own side's gates is negative
       differential feedback, which mirroring does not cancel.
     - serious
     - Budget: own side minus other side at most 0.3 fF a gate, the
       extracted loaded gain within 1.5 dB of the schematic's as the judge.
     - ``ota_caps`` under ``signoff sim`` (first cut, tt, commit 0e571f8:
       outp onto its own NMOS gate 7.89 fF, onto the other side's 0.11;
       25.8 fF between the PMOS gates, 13.6 on the schematic through the
       shared tail); row ota_gain on the extraction, open with the first
       cut.
   * - 38
     - An offset left out of the seed criterion hides a failed offset store.
     - serious
     - the magnitude of o within 4 mV on every sample, each sample's err_pct still printed.
     - Row copy_offset_seeds; the copy bench's err_pct on each sample.
   * - 39
     - gm of 90 uS a side is out of reach at 4.5 uA.
     - serious (plan)
     - C_F drawn 4.8% small centres the copy gain over the corners with the
       settling included (row 24).
     - Row copy_error at every corner.
   * - 40
     - The column rule does not fit a 4,500 um^2 FIR: columns padded to
       equal length put 56 units in 96 sites, 140 to 144 with the dummy ring.
     - serious (plan)
     - FIR at most 6,000 um^2; units that share a VSS bottom plate may stand
       at a 5 um pitch.
     - The FIR's area in the sign-off report (first cut 28,445 um^2; the
       redrawn array 5,397 um^2 with its empty switch band);
       ``signoff/pending`` (layout_fir).

Residue OTA candidates
----------------------

What was run: DC half-circuit benches of each candidate's gain stage
(``benches/study/``, run by ``make ota-study``: ``cr_half.sp`` for a current-reuse stage with both gates
on the virtual ground, ``tele_half.sp`` for the telescopic stack with split
AC-coupled gates and ideal replica biases), 1.8 to 2 uA a side, at slow
(ss, 1.08 V, 0 C, wcs) and at ff 85 C 1.08 V (``ff108``). Each bench finds
the unity-reset level V_s, then holds the shared tail node (DM half circuit)
and sweeps the input: gain at V_s, gm referred to the virtual ground, and the
static copy error at an output excursion of +-0.2 V a side,
abs(delta v_g) (1/beta) / 0.2 V with 1/beta = 9.4 to 9.8. The two-stage figures
are the current-reuse stage figures combined by hand (marked with an asterisk, \*).

.. list-table::
   :header-rows: 1

   * - candidate
     - corner
     - V_s (V)
     - gain at V_s (dB)
     - gm at v_g (uS)
     - error at -0.2 / +0.2 V a side
     - current, headroom
   * - 1. one current-reuse stage, longer WI devices (N 20/4, P 40/2 um), plus CLS
     - slow
     - 0.23
     - 36.9 (5.1 at -0.2 V)
     - 91
     - 64% / 12%; with CLS about eps_E x eps_L x 2 >= 6%
     - 3.6 uA; V_s = V_GS,n leaves 0.23 V below
   * -
     - ff108
     - 0.10
     - 24.1
     - 71
     - -0.2 V not reachable / 20%
     - output floor is V_s - 0.1 V
   * - (first-cut sizes, N 4/2, P 8/1 um)
     - slow / ff108
     - 0.33 / 0.20
     - 34.6 / 32.7
     - 79 / 63
     - 19% / 17%; 575% / 21%
     - as above
   * - 2. two crossed current-reuse stages, Miller, CMFB per stage
     - slow
     - (stage 1 as 1.)
     - about 70* at V_s
     - 80 to 90 (stage 1)
     - stage 2 has candidate 1's output floor: gain falls to a single stage's at -0.2 V (ff108)
     - reset with the top node (beta = 1, about 1.1 pF) needs gm2 >= 1.7 gm1 C_L / C_c, about 270 uS* (4 uA more); two inversions a side make the CM loop of the unity reset positive
   * - 3. telescopic current reuse, split AC-coupled gates (N 10/1, Ncas 8/4, P 20/0.5, Pcas 8/1 um)
     - slow
     - 0.485 (set by vcm)
     - 65.1
     - 98
     - 0.69% / 0.65%
     - 3.6 uA; five devices, 0.13 V each in reset, +-0.2 V in the cascodes
   * -
     - ff108
     - 0.479
     - 61.7
     - 75
     - 1.11% / 0.96%
     - same, window 0.25 to 0.71 V

Why candidate 3: in both current-reuse candidates the input gate sits on the
output's reset level, so V_s = V_GS,n, which falls to 0.10-0.20 V at ff 85 C
1.08 V in weak inversion; the output cannot go 0.2 V below it (row 5),
and correlated level shifting cannot help because its estimation phase still
swings the full output (its error is the product of the two phase errors,
and the first is 20 to 100% at -0.2 V). Raising V_GS,n to 0.3 V at ff 85 C
puts the NMOS in strong inversion at slow, where the stack no longer fits
1.08 V and gm falls below 90 uS. The two-stage candidate keeps that floor in
its second stage, needs its compensation switched or about 4 uA more for the
beta = 1 reset, and its unity reset closes a positive common-mode loop. The
telescopic stack with AC-coupled gates frees the output level (V_s = vcm,
about 0.47-0.52 V) and gives 62-65 dB; its offset problem (row 26) is
solved by closing the unity reset through both coupling capacitors with
flying level shifts (the gates follow out minus a stored vcm - vbn and
vcm - vbp), so the top node still settles where this side's currents
balance, offset included, and the copy returns to it.
