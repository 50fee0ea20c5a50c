Design review
=============

The findings below are those of the design review of the ``sar10`` plan, as the shared design-review document records them: a first round before any design work, and a second round with the first-cut comparator measured. Each finding below keeps its failing case, its severity, the fix that the plan took, and the test or run that covers it. "Not built yet" means that the part or bench does not exist, and the matching row of signoff/pending says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At VIN = 0 the bit 9 trial leaves the MSB node near 3.2 V. If the bit 8 plate rises a few ns before the bit 9 plate falls, the node peaks near 4.1 V, the PMOS switches conduct from the node and 1 to 14 LSB of charge is lost.
     - high
     - A rejected bit falls at a rising edge, and the next trial bit rises at the following falling edge.
     - The switches give the edge order: a rejected bit 9 falls within 0.1 LSB of VSS 192 to 347 ns after its level, inside the 720 ns of the shortest high time (plates bench, trial_fall row, ``signoff sim signoff/sar10.toml plates`` with the benches of commit 644d937). Not in sign-off yet: the range bench at VIN = 0 (node_max row), benches/range.sp, which is written but did not finish within signoff's 30 min on the extracted cells at tt and so is not in sign-off (signoff/pending), and the 31 to 32 transition of benches/carries.sp, which is written but did not finish within signoff's 30 min on the extracted cells at tt and so is not in sign-off (signoff/pending).
   * - DR2
     - Plates falling on the edge that closes the MSB clamp drive the node to about -1.4 V at VIN = VDDA. A slow clamp at track start lets the node reach 4.3 V.
     - high
     - Node switches close at a rising edge and plates return to VSS at the following falling edge. The clamp R C at ss_wcs_cold is at most a tenth of the plate rise time.
     - The plates bench on the extracted switches and array holds the MSB node at 3.39 to 3.43 V at track start (track_peak row) and, with every plate falling one edge after both node switches closed, the LSB node at or above -0.116 V (end_dip row) and the MSB node at or above 3.03 V, at every corner (the sign-off run on the work tree of commit 96574db). make size sizes the node switches (DR24). Not built yet: the node_max and node_min rows of the range bench. The crossing run of the switches and level shifters is in doc/design.rst.
   * - DR3
     - A full supply transient and bisected carries cost about 250 core-minutes of CI against a budget of 80.
     - high
     - Supply is built from one conversion, eight idle cycles and an idle operating point. Carries take one conversion per transition. CI prints each bench's time.
     - .ci/run prints the time of every bench run. The supply and carries benches are not built yet, nor is the full-period supply run.
   * - DR4
     - Halving L of INV1 doubles its current and gm, so an honest design cannot be pushed past the noise limit by it.
     - high
     - The design is not made noisier. The fault stays a listed miss when it is not caught, and a second fault with the same patch must fail the noise proof.
     - Fault comparator_half_l in the sign-off run, listed in signoff/pending while it is not caught. comparator_half_l_proof fails make proof PARTS=noise in a copy with the patch: the density at 1 kHz rose to 333.1 nV/sqrt(Hz) against the model's 223.0 (ratio 0.670) on the work tree of commit 8b69887 (doc/design.rst, proof).
   * - DR5
     - Proof tolerances on DNL and wake-up pass a factor of 2 or a wrong edge.
     - medium
     - Bit weights within 1 %, DNL within 20 % on a case with the bridge 3 % off, conversion length exact in cycles, auto-zero residue within 30 %.
     - The bridge case is kept in tests/cases/bridge_3pct.toml. tests/test_model.py holds the DNL next to the mid-scale carry from the behavioural loop on the equations' weights against the equations' own transition levels within 20 %, and checks that this DNL is near -0.9 LSB, so a factor of 2 or a wrong sign shows. tests/test_transfer_bench.py takes the ngspice AC weights of an array of ideal capacitors with that bridge (tests/cases/cdac_bridge_3pct.sp) through the transfer bench, and holds its weights within 0.1 % of the equations and its DNL next to the carry within 20 % of theirs. make proof compares the bit weights of the extracted array within 1 % and the DNL of code 511 of that case from an ngspice transient of the array within 20 % (-0.9004 against -0.9002 LSB), and tests/test_proof.py holds each tolerance just past it on both sides. Not built yet: the conversion length and the auto-zero residue against the wake-up bench.
   * - DR6
     - A 100 um2 unit gives no DNL margin, and 500 seeds fail about 6 % of the time.
     - medium
     - 0.15 LSB kept for systematic error and noise, 4.3 sigma on the rest, a unit near 200 um2 and a 19 pF array. N_az and the INV1 current are sized for the slewing of the auto-zero.
     - make size sizes the unit from the fitted A_C (1.017 % um) with 0.15 LSB kept and the 0.164 LSB band of DR22 also taken out: 20.2 um square, 615 fF, a 20.7 pF MSB node at typ, and 5.7e-7 for the chance that one of 500 samples fails (4.2e-3 with the 0.15 LSB also as offset). The auto-zero part: the search of make size holds the modelled slewing of INV1 within 0.25 LSB in half the auto-zero, and the schematic benches in make size and the autozero bench of the sign-off run settle that node in the N_az = 4 cycles of 1.6 us that the search chose, at every corner (CI run on commit 1ac899b). The _mc rows of the transfer bench run 40 samples of the extracted array at tt, and the worst, dnl_min of -0.298 LSB in sample 26, leaves 0.40 LSB to the limit (``signoff sim`` on commit 741bab6, doc/design.rst, transfer). The DNL of code 511 from those samples spreads by 0.103 LSB (95 % interval 0.084 to 0.132 LSB) against the 0.090 LSB that make size predicts. Not built yet: make mc with 500 seeds.
   * - DR7
     - START asserted 4 us before PD falls lets the auto-zero start from the clamped state and gives a wrong code with EOC.
     - medium
     - PD is synchronised, holds the sequencer idle, clears EOC, keeps D and ignores START. PD during a conversion ends it through the normal end order.
     - Not built yet: wakeup bench (false_eoc row) and a logic test with PD asserted in the fifth trial.
   * - DR8
     - The single units can never sit at the array centre, so the centroid rule fails a correct array.
     - medium
     - Single units fill the four central cells, and multi-unit bits are centred within 0.1 um.
     - make check-layout on the built array, in CI and on the layout of commit 8f064f8 (worst centroid 0.000 um, PT, P5, spare and P0 in the central cells), and tests/test_check_layout.py, where synthetic arrays with a centroid 0.09 um off pass and 0.11 um off fail. The faults no_dummy_ring and no_shield were caught in a sign-off faults run on the same layout.
   * - DR9
     - The LSB node keeps -Cs VDDA from its release, so equation (1) misses its voltage by about 0.1 V.
     - medium
     - The equation check compares the MSB node voltage, where that charge cancels, with the converter's own reset sequence.
     - make check-equations (ngspice transient of the split array at tt, in CI and in the cpar_lsb_sign fault of the sign-off run, caught again in the faults run on commit 8f064f8) and tests/test_equations.py with the case in tests/cases/release_charge.toml, where the release charge leaves the MSB node unchanged and moves the LSB node by -Cs VDDA / (C_LSB + Cs + C_par,LSB).

Second review
-------------

The design-review document says that its second round read the plan against the requirements and measured the first-cut comparator on its extracted netlist at the five corners, and that a last reading of the changed plan added DR18 to DR22.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - After a rejected bit the MSB node sits 32 LSB below Vm. At ss_wcs_cold with VIN 0.5 LSB below the 31 to 32 transition, a decision slower than the half period keeps bit 5 and gives code 32, while the MSB node residue that a carries bench reads is still correct.
     - high
     - Transitions are found from the output code D, with conversions on both sides of each predicted level, including the 255 to 256 carry. The comparator is sized to decide within a quarter period after a 32 LSB residue of the other sign.
     - The comparator part: the decision bench of the sign-off run (decide_down and decide_up after 32 LSB of the other sign, and decide_carry after the 255.5 LSB residue of the carry, at every corner on the extracted comparator) and make size. Not in sign-off yet: the carries rows, from benches/carries.sp, which is written but did not finish within signoff's 30 min on the extracted cells at tt and so is not in sign-off (signoff/pending).
   * - DR11
     - Flip-flops come up with the idle bit and a trial bit both set, the clock is gated as in idle and the comparator stays on at about 20 uA.
     - high
     - PD resets every flip-flop asynchronously and must be high at power-up; the sequencer also reaches idle from any state within one conversion length.
     - The RTL clears the sequencer and controls from PD through two release flip-flops. ``make check-states`` loads each of the 512 states of state[3:0], comp_en, eoc, lsb_free, msb_free and az into an Icarus Verilog run of the synthesised netlist, and every state reached idle within 17 cycles with comp_en low (netlist of the block's sign-off run on the tree of commit 80fc9a3 (doc/design.rst, SAR logic)). No figures yet from the transistor-level logic bench benches/logic.sp, which is written but whose six copies reached signoff's 30 min time-out at tt (doc/design.rst, SAR logic).
   * - DR12
     - PD rises in a bit trial and CLK stops before the next edge, so the comparator draws about 20 uA through the sleep, or EOC stays high and the old code is read as new after the wake-up.
     - high
     - PD turns the comparator off, clamps the inverters and clears EOC without the clock.
     - The comparator part: its EN, ENN and AZN controls act without a clock, and the sign-off run's benches drive them directly. The XSPICE form of the routed netlist clears the controls with CLK stopped in the bit 4 trial (tests/test_sarlogic_gates.py). No figures yet from benches/wakeup.sp, which is written but did not finish within signoff's 30 min at tt even on the schematic and so is not in sign-off (signoff/pending), nor from the transistor-level logic bench benches/logic.sp, which is written but whose six copies reached signoff's 30 min time-out at tt (doc/design.rst, SAR logic).
   * - DR13
     - The edge detector saw the START edge while PD was high and ignored it, so no conversion starts and EOC never comes.
     - medium
     - The START edge detector is held cleared while PD is high, so a level high at the release starts exactly one conversion.
     - The Verilator testbench holds START high through the release of PD and counts exactly one conversion (start_pd run, ``make sarlogic-bench`` and the bench check of the block's sign-off run on the tree of commit 80fc9a3 (doc/design.rst, SAR logic)). The XSPICE form of the routed netlist starts exactly one conversion with START held through the release of PD (tests/test_sarlogic_gates.py). No figures yet from benches/wakeup.sp, which is written but did not finish within signoff's 30 min at tt even on the schematic and so is not in sign-off (signoff/pending), nor from the transistor-level logic bench benches/logic.sp, which is written but whose six copies reached signoff's 30 min time-out at tt (doc/design.rst, SAR logic).
   * - DR14
     - VIN = VDDA - 0.05 V gives code 1008, so 16 LSB units fall at the end; at code 1023 all 31 fall and the LSB node dips about twice as far, near -0.48 V.
     - medium
     - The range bench runs at VIN = 0 and at a VIN that gives code 1023, checks the code, and runs one conversion aborted by PD.
     - The plates bench drops every plate, all 31 LSB units among them, from the code-1023 state at VIN = 3.298 V with the LSB reset closed, and the LSB node stays at or above -0.116 V at every corner (end_dip row, the sign-off run on the work tree of commit 96574db). Not in sign-off yet: the node_min and node_max rows with the code check and the abort by PD, from benches/range.sp, which is written but did not finish within signoff's 30 min on the extracted cells at tt and so is not in sign-off (signoff/pending).
   * - DR15
     - The MSB node carries about 32 Cu + C_par,MSB (near 11 pF), not 19 pF, so the auto-zero is sized for almost twice its load; with N_az = 2 the margin is 19 pF against 22 pF failing at fs_bcs_cold.
     - medium
     - The comparator benches load IN with the extracted cdac once it exists; the sizing uses the MSB-node capacitance.
     - The noise, auto-zero and decision benches load IN with the cdac and its own PMOS hold and NMOS reset switches, on the schematic in make size and extracted in sign-off. On the schematic array (19.7 pF at tt) make size chose the same point as on the one cap_cmim of 20.7 pF that stood in before. In the sign-off run named in doc/design.rst (comparator, figures after extraction) every comparator row holds at every corner on the extracted array, the slowest decision being 383 ns at sf_wcs_hot against 400 ns.
   * - DR16
     - At tt the open-loop .noise gave 13.1 uV, while the closed-loop noise held on the array is about 16 to 21 uV, near kT/C of the node, so the total is low by a factor of about 1.6.
     - medium
     - vn_in_uv is the root sum of squares of the decision-phase part and the parts held when the INV1 and INV2 shorts open.
     - The noise bench of the sign-off run at every corner on the extracted comparator (vn_decision_uv, vn_held_uv, vn_held2_uv and vn_in_uv), and tests/test_noise_hand.py, which compares the held part at tt with kT/C of 19 pF and the decision part and the white spot density with the thermal noise of INV1. The transfer bench draws this total for every decision at each corner, from make characterise on the extracted comparator.
   * - DR17
     - After +256 LSB, -0.45 LSB takes 520 ns at sf_wcs_hot; below about 0.15 to 0.2 LSB no decision comes within the half period at some corners, which moves transitions by that much.
     - medium
     - The decision bench reports the smallest overdrive decided within the shortest low time of CLK, and the DNL budget carries it.
     - The decision bench of the sign-off run (decide_carry row at every corner; band_lsb, band9_below_lsb and band9_above_lsb printed at every corner). Not built yet: the DNL budget that carries the band (sizing) and the carries rows.
   * - DR18
     - VIN 3.297 V, PD in the bit 0 trial with 62 plates at VDDA; if the asynchronous reset reaches the plate drivers first, the MSB node falls to about -1.4 V and the hold PMOS sees 4.7 V.
     - high
     - PD never moves a plate; the plate registers are neither reset nor clocked while PD is high, and the plates return to VSS in the next reset cycle with both nodes held.
     - The RTL neither clears nor clocks track and the plate registers while PD is high, and the testbench raises PD in every cycle of a conversion, with CLK running and stopped, and checks that track and the plates do not move (pd_running and pd_stopped runs). Not in sign-off yet: the aborts at the code-1023 input, from benches/range.sp, which is written but did not finish within signoff's 30 min on the extracted cells at tt and so is not in sign-off (signoff/pending).
   * - DR19
     - A design in which PD acts only through its synchroniser passes every bench, yet with PD in the bit 4 trial and CLK stopped at once the comparator draws about 20 uA through the sleep, and with PD after EOC the old code stays flagged.
     - high
     - PD acts on the comparator, the node switches and EOC without the clock.
     - PD clears comp_en, both node switches, az and eoc asynchronously, no combinational path runs from pd to an output, and the testbench checks with CLK stopped at once that eoc falls and comp_en goes off without a clock edge; the planted fault pd_needs_clock, which clears them only at a clock edge, fails that bench (the block's sign-off run on the tree of commit 80fc9a3 (doc/design.rst, SAR logic), faults check). Not in sign-off yet: the second wakeup run (ipd_stopped_na, eoc_clear_ns), from benches/wakeup.sp, which is written but did not finish within signoff's 30 min at tt even on the schematic and so is not in sign-off (signoff/pending), and figures from the transistor-level logic bench benches/logic.sp, which is written but whose six copies reached signoff's 30 min time-out at tt (doc/design.rst, SAR logic).
   * - DR20
     - Once the held part is counted, half L of INV1 moves the total noise at tt by -11 % to +18 %, inside the proof's 20 % tolerance, so the noise proof cannot see the patch.
     - high
     - The proof compares the decision-phase spot densities at one white and one flicker frequency with the gm/ID model; half L moves them by about -29 % and +41 %.
     - The comparator part: the noise bench prints sv_2meg_nv (white) and sv_1k_nv (flicker) at every corner, and tests/test_noise_hand.py compares the white density at tt with the thermal noise of INV1. make size's gm/ID model of INV1 gives 14.67 nV/sqrt(Hz) white and 222.55 nV/sqrt(Hz) at 1 kHz at tt from sweeps of lone devices, which a test repeats. make proof compares its densities at 2 MHz and 1 kHz with the bench on the extracted cells within 20 % (ratios 0.904 and 0.966, work tree of commit 8b69887). The fault comparator_half_l_proof fails it at 1 kHz (ratio 0.670). Half L moved the bench's densities by -18 % and +44 % and the model's by -30 % and +42 %.
   * - DR21
     - With the idle bit and a trial bit both set and the clock gated on the idle bit, no edge ever comes, the comparator stays on and cycles_to_idle reads zero.
     - medium
     - The clock is gated only in the exact idle code; the bench starts from that state, all zeros and all ones, and reports the comparator and EOC at idle; every state is stepped in a gate-level model.
     - The clock gate is open in every code but idle. ``make check-states`` steps every state of the sequencer and control flip-flops in the synthesised netlist and finds none that stays away from idle or reaches it with comp_en high; 272 states reach idle with eoc high, which the check counts but cannot judge. No figures yet from the transistor-level logic bench benches/logic.sp, which is written but whose six copies reached signoff's 30 min time-out at tt (doc/design.rst, SAR logic).
   * - DR22
     - Bits 8 to 0 start from an accept-side history, so a decision band d of up to 0.2 LSB moves their transitions while bit 9's hardly moves; codes 511 and 512 become 1 + d and 1 - d wide.
     - medium
     - The decision bench reports the band for bit 9 and the other bits apart at the shortest CLK low time (45 %); the behavioural loop applies it per bit with its sign; the comparator is sized for at most 0.05 LSB or the band is taken out of the DNL budget.
     - The decision bench of the sign-off run prints band_lsb (bits 8 to 0, after the 255.5 LSB history) and band9_below_lsb and band9_above_lsb (bit 9, from the balanced auto-zero point) at every corner. The band exceeds 0.05 LSB at every corner, so make size takes 0.164 LSB of it out of the DNL budget before sizing the unit, and fails if the schematic bench shows a larger band. gigcap/model.py applies a band per bit with its sign (tests/test_model.py). The transfer bench moves the thresholds of bits 8 to 0 down by band_lsb and that of bit 9 up by band9_below_lsb of the extracted comparator at each corner, in its rows and _mc rows, and a test holds that the two bands widen code 511 and narrow code 512 by their sum (tests/test_transfer_bench.py). Not built yet: the carries rows.

Third review
------------

The design-review document says that its third round read the requirements, the changed plan and the committed sizing, and took a throw-away logic block through the flow and signoff on this machine.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - track and plate[9] cross through separate level shifters, and an abort by PD in the track phase dropped every plate while the hold switch closed, which pulls the MSB node to -0.3 to -1.1 V at VIN 3.298 V.
     - high
     - plate[9] is set at the last falling edge of the auto-zero, every driver is enabled from the one shifted track line with break-before-make, and PD neither resets nor clocks track.
     - Every gate line and driver enable in the switches derives from the one shifted track line, and a driver is enabled only with track low, its nmos gate line near VSS and its pmos gate line near VDDA. The skew bench runs the first trial edge through the extracted level shifters, switches, array and comparator at VIN = 3.298 V with plate[9] set half a cycle earlier, and the MSB node stays at -0.071 to -0.141 V (edge_min row, ``signoff sim`` on commit 96574db's cells, doc/design.rst). The SAR logic sets plate[9] at the last falling edge of the auto-zero, and its testbench checks that track and a plate level never change on the same edge in a conversion (the block's sign-off run on the tree of commit 80fc9a3 (doc/design.rst, SAR logic)). Not in sign-off yet: the abort in the auto-zero, from benches/range.sp, which is written but did not finish within signoff's 30 min on the extracted cells at tt and so is not in sign-off (signoff/pending).
   * - DR24
     - The plates' charging current at track start flows through the array into the hold switch, so the MSB node rose 0.54 to 0.57 V above VDDA at every corner with the committed switch and gates, against node_max of VDDA + 0.3 V.
     - high
     - The simulated MSB-node peak stays at or below VDDA + 0.2 V at every corner, with R_hold / (R_hold + R_gates) as the first estimate, and the plates settle within 0.1 LSB before the hold opens.
     - make size (gigcap/track.py) takes a 300 ns gate turn-on, which keeps the schematic MSB node at or below 3.480 V, and widens the LSB reset to 8.5 um (commit 3bc24e7, doc/sizing.rst); tests/test_track.py holds the bounds. The switches give that turn-on with ramped gate lines, and the plates bench on the extracted switches and array at VIN = 3.298 V holds the MSB node at 3.39 to 3.43 V (track_peak row, at most VDDA + 0.2 V), the plates within 0.073 LSB of VIN when the hold opens (track_settled row), and the LSB node at or above -0.116 V at the end (end_dip row) at every corner (the sign-off run on the work tree of commit 96574db). The planted fault fast_gate_ramp draws the gate lines' capacitors at the cap_cmim minimum, and in the faults check of the CI run on commit 9894aef its copy gave MSB node peaks of 3.53 to 3.65 V, so track_peak failed as it must. Not in sign-off yet: benches/range.sp, which is written but did not finish within signoff's 30 min on the extracted cells at tt and so is not in sign-off (signoff/pending).
   * - DR25
     - A logic of about 400 cells leaks 1.9 to 2.1 uA at ff_bcs_hot, which nearly fills the 3 uA current row, and decap filler adds more.
     - high
     - A logic of about 25 flip-flops and 150 cells with filler only, and the logic's leakage in the current prediction at every corner.
     - make fit (gigcap/leakage.py) takes the leakage of sg13g2_dfrbp_1, nand2_1 and inv_1 at every corner, within 10 % of the kit's typical Liberty in a test, and make size adds a planned 25 flip-flops and 125 gates to the current at every corner (1.75 uA at ff_bcs_hot on commit 3bc24e7). The built block has 36 flip-flops and 291 placed cells with filler only, and its Liberty leakage is about 44 nA at typ, 219 nA at slow and 86 nA at fast (the block's sign-off run on the tree of commit 80fc9a3 (doc/design.rst, SAR logic)), above the planned logic, which make size still counts. One ngspice operating point of the block's SPICE view gave 43.1 nA at tt and 2323 nA at ff_bcs_hot, and a trial of make size that counted the routed block found no point within 0.8 of the current row, because the logic and the array alone take 2.44 uA at ff_bcs_hot (doc/design.rst, SAR logic, leakage). The powerdown bench on the extracted converter gives 49.0 nA at tt, 44.4 nA of it from VDDD. Not built yet: the logic's rail switch, the supply bench with the logic's current, and the current proof.
   * - DR26
     - About 24 transistor-level conversions a corner cost about 370 core-minutes against 80 for the whole signoff run.
     - high
     - Two conversions a carry, the logic as XSPICE gates in the carries, range and supply benches, about ten conversion-equivalents a corner.
     - .ci/run prints the time of every bench run (the whole signoff run took under a minute in the CI run on commit a4dba4b). The conversion benches are written, but the range, carries and wake-up benches did not finish within 30 min at tt and the supply bench took 21 min on the extracted cells, so none of them is in the sign-off run yet (DR33).
   * - DR27
     - The bridge sized for an estimated C_par,LSB of 984 fF against about 506 fF extracted makes every 32-code carry 0.71 LSB narrow at tt with no mismatch.
     - high
     - make parasitics writes the extracted C_par,MSB and C_par,LSB to design/cdac.parasitics.json, make size reads it, and CI rebuilds the file and compares it through [[rebuilt]].
     - On this array the estimate gave 984 fF against 781.6 fF extracted and carries 0.38 LSB narrow at tt. make parasitics and make size bring them to -0.08 to 0.01 LSB at tt and -0.18 to 0.05 LSB over the corners (commit 3bc24e7); CI rebuilds design/cdac.parasitics.json and signoff compares it, and the own rows array_carry_max and array_carry_min hold the carries at every corner. tests/test_sizing.py holds the bridge's hand value and the carry of a bridge 2 % off (0.60 LSB).
   * - DR28
     - With drivers of equal time constant the floating MSB node pulled bit 9's plate down to about 0.9 V and the node to -1.30 V when the other plates left VIN.
     - high
     - Bit 9's driver about ten times stronger than the others' time constant requires, or the falling plates slowed.
     - The other plates leave VIN only after bit 9's plate has settled, and then fall over about 0.1 us while bit 9's pull-up (12.5 um) holds its plate. The skew bench shows the MSB node's minimum over the first trial edge within 35 uV of its settled level at every corner (edge_dip row), and bit 9's plate at or above 3.18 V (``signoff sim`` on commit 96574db's cells, doc/design.rst). Not in sign-off yet: the code-1023 input, from benches/range.sp, which is written but did not finish within signoff's 30 min on the extracted cells at tt and so is not in sign-off (signoff/pending).

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR29
     - Found by a run of the plates bench on the schematic while the switches were built: with every driver enabled at once at the first trial edge, the ramped pull-downs let the other plates float while bit 9's pull-up raised its plate in a few ns, so at VIN = 0 they followed the floating MSB node and the node reached 4.18 V at tt, which forward-biases the hold switch's drain and loses sampled charge.
     - high
     - Bit 9 leaves VIN first with its own gate lines and enable, and the other plates stay on VIN until a settle ramp of about 0.2 us after bit 9's driver is enabled.
     - The plates bench's second run tries bit 9 from VSS at VIN = 0, with an ideal source at VIN, and prints the MSB node's maximum over the trial, 3.03 to 3.23 V on the extracted cells (``signoff sim signoff/sar10.toml plates`` with the benches of commit 644d937, doc/design.rst). No row holds it yet; the range bench's node_max row at VIN = 0 is to hold it, and it is not built yet.
   * - DR30
     - With VDDA up alone, the az latch, which has no preset, can rest with AZN low and short the held MSB node to out1.
     - medium
     - VDDD must come up with VDDA.
     - No bench checks it. The supply-order bench checks only the safe lines.
   * - DR31
     - The converter layout is 0.252 mm2 against the 0.15 mm2 of the area stretch row and the goal of 0.05 mm2. The boxes of the five cells alone add up to 0.161 mm2, 0.128 mm2 of them the array at its 32.2 um pitch.
     - low
     - None taken, because the stretch row gates nothing.
     - sar10.area_um2 of the lvs check, 252216 um2 (a scratch configuration on the work tree of commit 8b69887), and gigcap:stretch:area in signoff/pending.
   * - DR32
     - The kit's antenna deck, run once outside sign-off on the converter top, reports 4 Ant.e_TopMetal2 errors (a ratio of about 142000 against 20000) at the gates of the switches' termination tile that are tied to VSS, because VSS reaches the array's TopMetal2 shield.
     - medium
     - None yet. Whether the p-tap rings on VSS clear the rule was not judged.
     - No check covers it, because signoff runs no antenna rules. The run was ``run_drc.py --antenna_only`` of the kit on build/gds/sar10.gds of the work tree of commit 8b69887.
   * - DR33
     - The six copies of the logic bench at transistor level reached signoff's 30 min time-out at tt, and the range, carries and wake-up benches of the converter did not finish within 30 min either, against the 3 min budget of a bench's short form (design review DR26).
     - high
     - None yet. The benches are written and kept out of signoff/sar10.toml.
     - signoff/pending lists the carries, range, current, wake-up and logic rows with the times of the runs (doc/design.rst, converter top and SAR logic).
   * - DR34
     - The datasheet's pin table did not say what VIN's source and VDDD's supply order need (DR29, DR30).
     - low
     - Its VIN and VDDD rows now say them.
     - gigcap/views/pins.py, written out by make datasheet.
