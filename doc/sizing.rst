Sizing
======

The sizes of ``sar10`` follow from two fits of the kit's models, both run by ``make fit``: the mismatch of cap_cmim, which sets the unit capacitor, and the gm/ID tables of the sg13_hv devices, which set the inverters. The figures on this page are from ``make fit`` in CI on commit 56dd0cb.

cap_cmim mismatch
-----------------

gigcap/fit.py runs 200 ngspice runs of cap_cmim on the kit's mismatch models (section cap_typ_mismatch of cornerCAP.lib at 27 C), seeds 1 to 200, each run holding one square unit of every size below. The AC current of each unit at 1 MHz gives its capacitance. The relative sigma at each size has a 95 % interval from the chi-square distribution, and the fit pools all sizes with their degrees of freedom:

    sigma(dC/C) = A_C / sqrt(W L)

.. list-table::
   :header-rows: 1

   * - Size (um)
     - Mean C (fF)
     - sigma (%)
     - 95 % interval (%)
     - Kit model (%)
   * - 5 x 5
     - 38.297
     - 0.2006
     - 0.1827 to 0.2225
     - 0.2000
   * - 7 x 7
     - 74.613
     - 0.1364
     - 0.1242 to 0.1513
     - 0.1429
   * - 10 x 10
     - 151.598
     - 0.1023
     - 0.0932 to 0.1135
     - 0.1000
   * - 14 x 14
     - 296.233
     - 0.0729
     - 0.0664 to 0.0808
     - 0.0714
   * - 20 x 20
     - 603.193
     - 0.0539
     - 0.0491 to 0.0598
     - 0.0500

The fit gives A_C = 1.017 % um with a 95 % interval of 0.974 to 1.064 % um. The kit's model file scales the whole capacitance of an instance by 1 + (agauss(1, 0.01) - 1) / sqrt(W L) with W and L in um, which is 1 % um, and the fit's interval holds it (ratio 1.017). An area-independent term was fitted too and is not kept, because its interval (B² from -0.0002 to 0.0012 %²) holds zero. The sizing uses the fitted 1.017 % um.

gm/ID tables
------------

gigcap/gmid.py sweeps |VGS| from 0 to 3.3 V in 10 mV steps at |VDS| = 1.65 V and VBS = 0, for sg13_hv_nmos and sg13_hv_pmos 10 um wide at L = 0.45, 0.6, 1, 2, 4, 6, 8 and 10 um, at the five corners of the specification. The PSP model's operating-point outputs give ID, gm, gds, cgg, the gate-drain overlap, the drain current noise sid, the flicker noise sfl and the model's saturation voltage vdss in every row. The tables hold gm/ID, ID/W, gm/gds, fT = gm / (2 pi cgg), the model's own unity-gain frequency with overlaps, and the input-referred white and 1 kHz flicker densities. The pmos flicker slope of the kit is not 1/f (ef = 1.152), so its flicker density is scaled with the table's ef column.

At tt and |VGS| = 1.45 V, near the trip point of the comparator's inverters:

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - gm/ID (1/V)
     - ID/W (A/um)
     - gm/gds
     - fT (Hz)
     - White (V/sqrt(Hz))
     - Flicker at 1 kHz (V/sqrt(Hz))
   * - nmos
     - 0.45
     - 2.078
     - 9.66e-5
     - 33.7
     - 2.39e10
     - 2.85e-9
     - 3.70e-7
   * - nmos
     - 2
     - 2.470
     - 1.89e-5
     - 184
     - 1.21e9
     - 5.43e-9
     - 1.73e-7
   * - nmos
     - 8
     - 2.451
     - 4.70e-6
     - 700
     - 7.37e7
     - 1.09e-8
     - 8.76e-8
   * - pmos
     - 0.45
     - 2.280
     - 2.54e-5
     - 75.2
     - 6.53e9
     - 5.41e-9
     - 6.06e-7
   * - pmos
     - 2
     - 2.441
     - 4.44e-6
     - 625
     - 2.61e8
     - 1.25e-8
     - 2.33e-7
   * - pmos
     - 8
     - 2.477
     - 1.04e-6
     - 1361
     - 1.53e7
     - 2.56e-8
     - 1.11e-7

The inverters therefore run in strong inversion, where gm/ID is 2 to 3 /V. At L = 8 um and |VGS| = 1.45 V the gm/ID of the nmos spans 2.15 (ff_bcs_hot) to 2.87 /V (ss_wcs_cold) over the corners, and that of the pmos 2.15 to 2.93 /V. The tests compare table rows at L = 0.45 and 8 um with a single-device operating point (gm, ID and gds within 0.1 %) and the noise densities with a .noise run (within 1 %).

Unit and bridge capacitors
--------------------------

``make size`` (gigcap/sizing.py) reads both fits and the parasitics of the extracted array, and writes design/sar10.sizing.json. CI runs it again into build/sizing and signoff compares the two files, which must be equal. The figures below are from that file as ``make size`` wrote it on commit 3bc24e7.

The unit is sized for the DNL next to the mid-scale carry. That step sets the 16 units of bit 9 against the 15 units of bits 8 to 5 and the LSB side, each unit weighing 32 LSB, so its spread is 32 sqrt(31) sigma_unit LSB. Of the 0.7 LSB limit, 0.15 LSB is kept for the bridge error, noise and injection, and 0.164 LSB for the decision band of bits 8 to 0, which moves transition 511 against transition 512 (design review DR22; the worst band of the extracted comparator on commit c6742cf, at fs_bcs_cold). The remaining 0.386 LSB must hold at 4.3 sigma.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - sigma_unit needed
     - 0.0504 %
   * - Unit (square, 0.1 um grid)
     - 20.2 um, 615.3 fF at typ (676 fF wcs, 554 fF bcs)
   * - sigma_unit with A_C = 1.017 % um
     - 0.0503 %
   * - Spread of the mid-scale step
     - 0.0897 LSB (0.0938 LSB at the upper end of the A_C interval)
   * - Chance that a sample leaves 0.7 LSB, band as offset
     - 1.1e-9 (5.5e-9 at the upper end of A_C)
   * - The same with the 0.15 LSB also as offset
     - 8.4e-6
   * - Chance that one of 40 or 500 samples fails, band as offset
     - 4.5e-8 and 5.7e-7
   * - The same with the 0.15 LSB also as offset
     - 3.4e-4 and 4.2e-3
   * - C_par,MSB and C_par,LSB of the extracted array at tt (design/cdac.parasitics.json)
     - 840.4 fF and 783.7 fF
   * - Bridge, (32 Cu + C_par,LSB) / 31 with the extracted units apart
     - 20.2 x 21.69 um, 662.4 fF at typ with 1.85 fF of direct MSB to LSB wiring
   * - MSB node, 31 Cu + C_par,MSB + Cs in series with the LSB side
     - 20.56 pF at typ, 22.51 pF wcs, 18.60 pF bcs
   * - LSB node
     - 21.14 pF at typ
   * - dV_MSB / dV_in
     - -0.958

``make parasitics`` (gigcap/parasitics.py) extracts the array with ``signoff extract``, runs the weights bench on it at tt and writes the unit, the bridge, both C_par and the weights to design/cdac.parasitics.json, which ``make size`` reads to size the bridge. CI rebuilds that file from the fresh extraction, and signoff compares it with the committed one, so a layout that moves C_par,LSB cannot pass unseen (design review DR27). The bridge and the parasitics are a fixed point: the bridge sized from the committed file gives a layout whose extraction writes the same file. The first array was drawn with the bridge of the 5 % estimates (984 fF of C_par,LSB, 20.2 x 21.9 um), on which the extracted weights gave a carry DNL of -0.38 LSB at tt and -0.48 LSB at wcs. With the bridge from the extraction the nominal carries are -0.08 to 0.01 LSB at tt and -0.18 to 0.05 LSB over the corners (doc/design.rst, capacitor array). The rest at tt is the coupling of the LSB-side wires to the MSB node, which the equations leave out, and the corners add the change of the units against the fixed wiring.

Switches
--------

The plates must rise within a tenth of the half period, 80 ns at the 625 kHz that the search below chose. The MSB hold switch (PMOS only, from VDDA) and the LSB reset switch (NMOS only, to VSS) must then have R C of at most a tenth of that, 8 ns, with their node capacitance (design review DR2), and each input transmission gate must charge its bit's units within the rise time, ln 9 R C at most 80 ns. ngspice gives the on-resistance of 10 um wide devices at L = 0.45 um with VDDA on the gate and a 10 mV drop, and of the gate at its worst input over 0 to VDDA. Each switch is sized at the corner where its R C is largest.

.. list-table::
   :header-rows: 1

   * - Switch
     - Size
     - Worst R C against its target
   * - MSB hold, sg13_hv_pmos
     - 18 um / 0.45 um, 2 fingers
     - 0.098 of the rise time at ss_wcs_cold
   * - LSB reset, sg13_hv_nmos
     - 8.5 um / 0.45 um, widened from the rule's 5.5 um for the end of the conversion (below)
     - 0.059 of the rise time at sf_wcs_hot
   * - Input gates of bits 9 and 4 (16 units), nmos and pmos each
     - 3 um / 0.45 um
     - ln 9 R C is 0.99 of the rise time at ss_wcs_cold
   * - Bits 8 and 3, bits 7 and 2
     - 1.5 um, 1.0 um
     -
   * - Bits 6, 5, 1, 0 and the termination
     - 0.5 um
     -

That rule gives the first sizes only, because a tenth of a nominal rise time does not bound the held nodes (design review DR24). At track start the plates' charging current flows through the array into the hold switch, so the MSB node rises above VDDA by about VIN R_hold / (R_hold + R_gates), with every input gate in parallel, whatever the rise time: 1.02 V at tt and 1.05 V at ss_wcs_cold for the sizes above. ``make size`` therefore runs a transient of the schematic array with its input gates (gigcap/track.py) at every corner, at VIN = 3.298 V, which gives code 1023. The gates turn on with a linear gate ramp, and the fastest ramp of 10, 20, 50, 100, 150, 200, 300 and 400 ns is taken whose MSB peak stays at or below VDDA + 0.2 V at every corner, with every plate within 0.1 LSB of VIN when the hold opens at the shortest high time of CLK. For the end of the conversion both node switches are closed, the plates are brought to VDDA, and a second set of gates of the same sizes, standing in for the plate drivers until the switches cell exists, pulls every plate to VSS with the same ramp. The LSB node must stay at or above -0.2 V there, and the LSB reset is widened by 1, 1.5, 2, 3 and 4 times until it does. Note that the plate drivers must then turn on no faster than the input gates at the end of the conversion.

.. list-table::
   :header-rows: 1

   * - Corner
     - MSB peak, 10 ns turn-on (V)
     - MSB peak, 300 ns (V)
     - LSB low at the end, 300 ns, 8.5 um reset (V)
   * - tt
     - 3.983
     - 3.446
     - -0.145
   * - ss_wcs_cold
     - 4.090
     - 3.480
     - -0.136
   * - ff_bcs_hot
     - 3.936
     - 3.428
     - -0.145
   * - sf_wcs_hot
     - 3.953
     - 3.450
     - -0.172
   * - fs_bcs_cold
     - 4.018
     - 3.442
     - -0.117

A 200 ns turn-on left 3.514 V at ss_wcs_cold, and with the rule's 5.5 um reset the LSB node fell to -0.26 V at sf_wcs_hot with 300 ns, so the sizing holds a 300 ns turn-on (``plate_turn_on_ns`` in the sizing file) and an 8.5 um reset. The plates settle to VIN within 1e-10 LSB before the hold opens. With a 10 ns turn-on the simulated rise stays below the divider estimate, by about a third, because the hold switch's drain junction clamps the node. A test holds it between half the estimate and the estimate at ff_bcs_hot.

At 10 um and 0.45 um the on-resistances at tt are 531 ohm (PMOS), 140 ohm (NMOS) and 887 ohm for the gate at its worst input. A test compares the first two with 1/gds of the same devices at zero drop, within 2 %. The auto-zero feedback switches are part of the comparator and keep their first-cut sizes, which the auto-zero bench settles without overshoot.

Logic leakage
-------------

The logic is not built yet, so its leakage is that of a planned block of 25 sg13g2_dfrbp_1, 100 sg13g2_nand2_1 and 25 sg13g2_inv_1 (design review DR25). ``make fit`` (gigcap/leakage.py) takes each cell's current from VDDD at an operating point of the kit's sg13g2_stdcell netlist, averaged over its states: every input combination of a gate, and every combination of CLK, D and the stored value of the flip-flop with RESET_B high. The current of an input held high counts, because it comes from VDDD through the cell that drives it. A test compares the means at tt, 25 C and 1.2 V with the kit's typical Liberty leakage divided by 1.2 V, within 10 % (ngspice 6.8 %, 4.8 % and 4.6 % low for the three cells).

.. list-table::
   :header-rows: 1

   * - Cell (nA)
     - tt
     - ss_wcs_cold
     - ff_bcs_hot
     - sf_wcs_hot
     - fs_bcs_cold
   * - sg13g2_dfrbp_1
     - 0.501
     - 0.021
     - 29.30
     - 8.37
     - 0.186
   * - sg13g2_nand2_1
     - 0.068
     - 0.004
     - 3.30
     - 0.933
     - 0.027
   * - sg13g2_inv_1
     - 0.053
     - 0.002
     - 3.15
     - 0.906
     - 0.017

The planned logic leaks 0.02 uA at tt and 1.14 uA at ff_bcs_hot, more than the 0.9 uA that the design review estimated, and the search holds the current within 80 % of the 3 uA row at the worst corner. At the chosen point the total is 1.75 uA at ff_bcs_hot, 73 % of that share (``make size`` on commit 3bc24e7).

Comparator
----------

Optuna's TPE sampler (seed 2026, 160 trials, one at a time) searches the clock (400, 500, 625, 800 and 1000 kHz), N_az (2 to 5), the NMOS width of INV1 (1 to 8 um in 0.5 um steps, the PMOS twice as wide) and its length (2, 4, 6, 8 and 10 um), and the length of INV2 (6, 8 and 10 um at 0.5 um), for the least average current at 0.8 kS/s. The first trial is the first cut (gigcap/firstcut.py on commit c6742cf: 500 kHz, N_az = 3, INV1 4/8 um, INV2 0.5/6 um). Each trial is judged on models only (gigcap/inverters.py, and the gm/ID noise below):

- current and wake-up within 80 % of the specification's 3 uA and 50 us;
- comparator noise within the 150 uV goal at every corner;
- the auto-zero of INV1 alone, from VDDA with the predicted MSB node, within 0.25 LSB of the trip point in half of the N_az cycles, leaving the other half to INV2's loop and the release, which the model does not hold;
- the decisions of the decision bench (+0.5 LSB after -32 LSB, and 0.45 LSB after the 255 to 256 carry) within the bench targets of the first cut, 75 % of a quarter period and 75 % of the low time less 100 ns, at every corner.

The decision model is a four-node transient of IN, out1, in2 and out2 in which each device carries its table current, with the Early voltage of the table above the kit model's saturation voltage vdss and the square law's triode below it, and with the measured drain capacitances, the table's gate capacitances and overlaps, cc, and Meyer's channel capacitance in triode on each drain. It leaves out the enable switches and the kick of the channel's charge on IN. On the first cut it ran 17 to 25 % faster than the schematic decision bench, so each modelled time is divided by the least ratio of model to schematic at ss_wcs_cold and sf_wcs_hot, which ``make size`` measures on the first cut's schematic before the search: 0.773 for the decision after 32 LSB and 0.754 for the carry.

Because the models hold no part of INV2's auto-zero loop, only INV2s at least as slow as the first cut's are searched. A first search over INV2 widths of 0.5 to 2 um and lengths of 1 to 8 um, run on the work tree of commit e31b771, chose points that the schematic then refused: INV2 at 0.5/4 um overshot by 0.46 % at fs_bcs_cold, and at 800 kHz the INV2 residue reached 26.9 mV at ss_wcs_cold. A test keeps that case as a listed miss.

The points that hold every modelled row are then run on the schematic, least current first, with the noise, auto-zero and decision benches at every corner, loaded by the schematic of the capacitor array with its own node switches. Until commit 95d76ac one cap_cmim of the predicted MSB node (20.7 pF at typ) stood in for the array, and the run of commit 1ac899b below used it. On the array, whose schematic MSB node is 19.7 pF at tt, ``make size`` chose the same point, the decision times on the schematic moved by at most 3 % and the bands by at most 0.016 LSB, and the noise by at most 0.3 %. The first point without a miss against the first-cut targets, and with decision bands within the 0.164 LSB of the unit sizing, is taken; at most three points are tried and then the first cut. On commit 1ac899b, 43 of the 160 trials held every modelled row, and the least current among them, trial 135, held on the schematic at the first try:

.. list-table::
   :header-rows: 1

   * - Trial
     - Clock
     - N_az
     - INV1 (n, W/L um)
     - INV2 (n, W/L um)
     - Modelled current (uA)
   * - 135, chosen
     - 625 kHz
     - 4
     - 2/4
     - 0.5/6
     - 0.609
   * - 112
     - 1 MHz
     - 4
     - 4/4
     - 0.5/6
     - 0.686
   * - 0, the first cut
     - 500 kHz
     - 3
     - 4/8
     - 0.5/6
     - 0.688

The chosen INV1 has the first cut's width-to-length ratio, so it draws about the same trip current (21.9 uA at tt in the model), but a quarter of its gate area loads out1 and IN less, so its decisions are faster and the clock can run at 625 kHz, which shortens the time the comparator is on. Its flicker density at 1 kHz doubles with the smaller gate. The clock is the sequencer's CLK; the benches run at tclk = 1.6 us and naz = 4, which a test holds equal to the sizing file.

On the schematic of trial 135 at the five corners in ``make size`` the decisions after 32 LSB took 190 to 253 ns against the 300 ns target, the carry 208 to 298 ns against 465 ns, the INV2 overshoot after a kick was at most 0.003 %, and the bands of bits 8 to 0 were 0.023 to 0.094 LSB. The model gave 150 to 205 ns and 162 to 221 ns for the same decisions before the calibration, 0.80 and 0.76 of the schematic at tt, and a test holds each ratio within 0.6 to 1.0.

The gm/ID tables model each inverter with its input tied to its output. The trip point is where the two table currents are equal, and the noise at the trip point is the two devices' input-referred densities weighted by their gm. Tests hold the trip point and current of the first cut's INV1 within 15 mV and 3 % of the ngspice sweep of diode-connected inverters for this model, and within 10 mV and 3 % for the large-signal model of the search. Referred to the bottom plates, the chosen INV1's white density at tt is 14.8 nV/sqrt(Hz) and its flicker density at 1 kHz 223.8 nV/sqrt(Hz), against 16.35 and 221.2 nV/sqrt(Hz) in the noise bench on its schematic in ``make size``, which also holds INV2.

Predictions
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Prediction
     - How
   * - Bit weights at tt
     - 512 to 1 LSB, binary within 1e-4 LSB
     - equations (1) to (4) on the sized array
   * - Comparator noise at tt
     - 23.28 uV rms (decision part 18.48, held part 14.16)
     - gm/ID densities of INV1 over 9.95 kHz to 625 kHz, and kT/C of the MSB node
   * - Decision-phase densities at tt
     - 14.8 nV/sqrt(Hz) white, 223.8 nV/sqrt(Hz) at 1 kHz
     - gm/ID densities of INV1 referred to the bottom plates
   * - Average current at 0.8 kS/s
     - 0.63 uA at tt (comparator 0.48, array 0.13, logic 0.02), 1.75 uA at ff_bcs_hot (logic 1.14)
     - supply current of INV1 and INV2 at their auto-zero points for 17 of 781.25 periods, plus the charge of the array and of the MSB node reset from VDDA, plus the leakage of the planned logic at VDDD
   * - Conversion length
     - 17 cycles (13 + N_az)
     - sequence of the converter
   * - First valid code after power-down
     - 20 cycles, 32 us at 625 kHz
     - two synchroniser stages and the START sample before the conversion
   * - Auto-zero residue
     - below 0.1 uV at every corner after the N_az cycles; 0.053 LSB after half of them at sf_wcs_hot
     - slewing and settling of INV1 on the table currents; the schematic benches read -0.48 to 0.27 uV

The auto-zero model follows INV1 alone on its table currents, without the hold and feedback switches and INV2, so it reads far below the benches. It bounds the slewing time, and the proof is to compare it with the wake-up bench (design review DR5).
