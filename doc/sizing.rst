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

gigcap/gmid.py sweeps |VGS| from 0 to 3.3 V in 10 mV steps at |VDS| = 1.65 V and VBS = 0, for sg13_hv_nmos and sg13_hv_pmos 10 um wide at L = 0.45, 0.6, 1, 2, 4, 6, 8 and 10 um, at the five corners of the specification. The PSP model's operating-point outputs give ID, gm, gds, cgg, the drain current noise sid and the flicker noise sfl in every row. The tables hold gm/ID, ID/W, gm/gds, fT = gm / (2 pi cgg), the model's own unity-gain frequency with overlaps, and the input-referred white and 1 kHz flicker densities. The pmos flicker slope of the kit is not 1/f (ef = 1.152), so its flicker density is scaled with the table's ef column.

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

``make size`` (gigcap/sizing.py) reads both fits and writes design/sar10.sizing.json. CI runs it again into build/sizing and signoff compares the two files, which must be equal. The figures below are from that file as ``make size`` in CI on commit b6861f1 rebuilt it.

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
   * - C_par,MSB and C_par,LSB estimates (5 % of the units on each node)
     - 0.954 pF and 0.984 pF
   * - Bridge, (32 Cu + C_par,LSB) / 31
     - 20.2 x 21.9 um, 667 fF at typ
   * - MSB node, 31 Cu + C_par,MSB + Cs in series with the LSB side
     - 20.67 pF at typ, 22.64 pF wcs, 18.71 pF bcs
   * - LSB node
     - 21.34 pF at typ
   * - dV_MSB / dV_in
     - -0.952

The parasitic estimates stand until the extracted array gives C_par,LSB, which then sets the bridge. The weights of the equations on this array are binary within 1e-4 LSB at tt, the rest being the 0.01 um grid of the bridge length.

Switches
--------

The plates must rise within a tenth of the half period, 100 ns at 500 kHz. The MSB hold switch (PMOS only, from VDDA) and the LSB reset switch (NMOS only, to VSS) must then have R C of at most a tenth of that, 10 ns, with their node capacitance (design review DR2), and each input transmission gate must charge its bit's units within the rise time, ln 9 R C at most 100 ns. ngspice gives the on-resistance of 10 um wide devices at L = 0.45 um with VDDA on the gate and a 10 mV drop, and of the gate at its worst input over 0 to VDDA. Each switch is sized at the corner where its R C is largest.

.. list-table::
   :header-rows: 1

   * - Switch
     - Size
     - Worst R C against its target
   * - MSB hold, sg13_hv_pmos
     - 14.5 um / 0.45 um, 2 fingers
     - 0.097 of the rise time at ss_wcs_cold
   * - LSB reset, sg13_hv_nmos
     - 4.5 um / 0.45 um
     - 0.090 of the rise time at sf_wcs_hot
   * - Input gates of bits 9 and 4 (16 units), nmos and pmos each
     - 2.5 um / 0.45 um
     - ln 9 R C is 0.95 of the rise time at ss_wcs_cold
   * - Bits 8 and 3, bits 7 and 2
     - 1.5 um, 1.0 um
     -
   * - Bits 6, 5, 1, 0 and the termination
     - 0.5 um
     -

At 10 um and 0.45 um the on-resistances at tt are 531 ohm (PMOS), 140 ohm (NMOS) and 887 ohm for the gate at its worst input. A test compares the first two with 1/gds of the same devices at zero drop, within 2 %. The auto-zero feedback switches are part of the comparator and keep their first-cut sizes, which the auto-zero bench settles without overshoot.

Comparator
----------

The inverters are the first-cut ones (INV1 4/8 um with its PMOS 8/8 um, INV2 0.5/6 um, gigcap/firstcut.py on commit c6742cf). ``make size`` runs the noise, auto-zero and decision benches on their schematic at every corner with the stand-in of the predicted MSB node, and fails unless every first-cut target holds and the decision bands stay within the 0.164 LSB of the unit sizing. With N_az = 2 the INV1 residue at ss_wcs_cold was -0.68 mV and the band there 0.277 LSB, above it, so the auto-zero takes N_az = 3 cycles. The clock stays at the 500 kHz of the CLK pin. An Optuna search over the clock, N_az and the inverter sizes is not written yet, and signoff/pending keeps the sizing row open for it.

The gm/ID tables model each inverter with its input tied to its output. The trip point is where the two table currents are equal, and the noise at the trip point is the two devices' input-referred densities weighted by their gm. At tt the model gives INV1 a trip point of 1.445 V, 18.56 uA and 75.6 uS, against 1.454 V, 18.35 uA and 74.6 uS from the ngspice sweep of the first cut (a test holds them within 15 mV and 3 %). Referred to the bottom plates, its white density is 14.8 nV/sqrt(Hz) and its flicker density at 1 kHz 111.6 nV/sqrt(Hz), against 16.12 and 123.8 nV/sqrt(Hz) in the noise bench of the sign-off run on the extracted comparator, which also holds INV2.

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
     - 18.97 uV rms (decision part 12.62, held part 14.16)
     - gm/ID densities of INV1 over 8 kHz to 500 kHz, and kT/C of the MSB node
   * - Decision-phase densities at tt
     - 14.8 nV/sqrt(Hz) white, 111.6 nV/sqrt(Hz) at 1 kHz
     - gm/ID densities of INV1 referred to the bottom plates
   * - Average current at tt and 0.8 kS/s
     - 0.69 uA (comparator 0.55, array 0.13)
     - trip currents for 16 of 625 periods, plus the charge of the array and of the MSB node reset from VDDA; the logic is not counted
   * - Conversion length
     - 16 cycles (13 + N_az)
     - sequence of the converter
   * - First valid code after power-down
     - 19 cycles, 38 us at 500 kHz
     - two synchroniser stages and the START sample before the conversion
   * - Auto-zero residue
     - below 0.1 uV at every corner
     - slewing and settling of INV1 on the table currents; the benches read -0.9 to 1.5 uV

The auto-zero model follows INV1 alone on its table currents, without the hold and feedback switches and INV2, so it reads far below the benches. It bounds the slewing time, and the proof is to compare it with the wake-up bench (design review DR5).
