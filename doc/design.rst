sar10 design
============

Comparator
----------

The comparator compares the MSB node of the capacitor array with the trip point that it stored during the auto-zero. It is a chain of three inverters. INV1 and INV2 run from VDDA in sg13_hv devices. Each is shorted by a PMOS-only switch during the auto-zero, and a cap_cmim (cc) couples INV1 to INV2. INV3 runs from VDDD, also in sg13_hv devices, and drives the SAR logic.

During the auto-zero the MSB node is released from VDDA and INV1 pulls it down to its own trip point through the closed switch, with the whole array on the node. The offset of INV1 is then stored on the array, and the offset of INV2 on cc. When the shorts open, each inverter sits at its trip point, and a bit trial moves the MSB node by the residue. INV3 turns that into a VDDD level.

The switches are PMOS only, because the MSB node swings from about VSS to VDDA in the trials and an NMOS switch would turn on from the node. Header and footer switches cut the current of INV1 and INV2 in power-down, while NMOS clamps hold out1, in2 and out2 at VSS, so no gate floats.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - IN
     - input
     - 0 to VDDA
     - MSB node of the array
   * - OUT
     - output
     - VDDD
     - decision, high when IN is below the stored trip point
   * - AZN
     - input
     - VDDA
     - auto-zero, active low
   * - EN
     - input
     - VDDA
     - enable, high to power the comparator
   * - ENN
     - input
     - VDDA
     - complement of EN
   * - VDDA
     - supply
     - 3.3 V
     - INV1, INV2 and their switches
   * - VDDD
     - supply
     - 1.2 V
     - INV3
   * - VSS
     - ground
     - 0 V
     - common ground and substrate

The sequencer must keep AZN high while the MSB node is held at VDDA, because the auto-zero switch of INV1 would otherwise short the held node to out1.

Sizes
~~~~~

The sizes are in design/sar10.sizing.json, which ``make size`` (gigcap/firstcut.py) writes. Lengths and widths are in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W
     - L
   * - mn1, mp1
     - INV1
     - 4, 8
     - 8
   * - mnf1, mph1
     - INV1 footer and header
     - 0.9, 1.8
     - 0.45
   * - mpz1
     - INV1 auto-zero switch
     - 1
     - 0.45
   * - cc
     - coupling capacitor, cap_cmim
     - 10
     - 10
   * - mn2, mp2
     - INV2
     - 0.5, 1
     - 6
   * - mnf2, mph2
     - INV2 footer and header
     - 0.5, 0.5
     - 0.45
   * - mpz2
     - INV2 auto-zero switch
     - 3
     - 0.45
   * - mn3, mp3
     - INV3
     - 0.5, 2
     - 0.45
   * - mnc1, mnc2, mni2
     - power-down clamps
     - 0.3
     - 0.45

The first cut starts from an operating-point sweep of diode-connected sg13_hv inverters, with the PMOS twice the NMOS width, at five lengths and five widths at every corner. Because the trip point sits near 1.46 V on a 3.3 V supply, both devices run in strong inversion, and the sweep gives a gm/ID of only about 4 per volt for the pair. INV1 must pull the 19 pF array from VDDA to its trip point within N_az = 2 cycles (4 us), so the sweep keeps only inverters with at least 28.5 uS, which is six time constants in that time, at every corner. Transients then decide. The auto-zero bench must leave a residue within half an LSB at every corner, and both loops must show no overshoot after a small charge kick. The decision bench puts the MSB node 32 LSB on one side of the trip point for half a cycle and then half an LSB on the other side, and the decision must come within 75 % of a quarter period. The candidates are tried in order of current, with INV1 first. Among inverters of nearly equal current the larger gate is taken for INV1, where it lowers the flicker noise at no cost on the array node, and the smaller gate for INV2, which loads cc. The INV2 switch is 3 um wide, because a 0.5 um switch lets the INV2 loop ring by up to 22 % at the cold corners.

At tt the trip currents are 18.3 uA for INV1 and 3.1 uA for INV2. With the comparator on for 15 of every 625 clock periods at 0.8 kS/s, it draws about 0.5 uA on average.

Layout
~~~~~~

The layout (gigcap/layout/comparator.py, run with ``klayout -zz``) is drawn with the SG13_dev PCells and takes every device size from the generated netlist, so it follows the schematic, and a change planted in the generator reaches the extracted netlist too. It is 57.9 um by 24.9 um. NMOS devices sit in p+ rings tied to VSS and PMOS devices in n+ rings tied to VDDA, except mp3, whose ring and well are tied to VDDD and kept 4 um from the VDDA wells. Signals run on Metal3 in a channel between the PMOS and NMOS rows, and no track runs beside in2 where their spans overlap. cc sits between INV1 and INV2, with out1 on its Metal5 bottom plate and in2 on TopMetal1 over its top plate. IN is at the left edge towards the array, OUT, AZN, EN and ENN at the right edge, VDDA and VDDD on Metal2 straps along the top and VSS along the bottom.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the whole sign-off run ``signoff run signoff/sar10.toml`` on commit af401f1, on the extracted comparator (1445 um2, 78 fF of wiring). The auto-zero and decision rows are the project's own targets, set in signoff/sar10.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise (uV rms)
     - INV1 residue (mV)
     - INV2 residue (mV)
     - Overshoot (%)
     - Decision down (ns)
     - Decision up (ns)
   * - tt
     - 13.12
     - 0.005
     - 0.000
     - 0
     - 395
     - 411
   * - ss_wcs_cold
     - 11.13
     - -0.145
     - -0.054
     - 0
     - 418
     - 412
   * - ff_bcs_hot
     - 14.79
     - 0.007
     - 0.000
     - 0
     - 390
     - 387
   * - sf_wcs_hot
     - 15.52
     - 0.020
     - 0.001
     - 0
     - 441
     - 475
   * - fs_bcs_cold
     - 10.52
     - -0.425
     - -0.166
     - 0
     - 400
     - 306

The noise is integrated from 8 kHz to 500 kHz on the input-referred spectrum. The lower edge is the high-pass corner that the auto-zero sets for the last bit trial, 20 us after the shorts open. The upper edge is the noise bandwidth of a 1 us decision window. The operating point is the auto-zero point, which the noise bench keeps by DC-only shorts across the open switches. At tt the channel noise of INV1 alone, 4kT (2/3) n / gm with n and gm from that operating point, gives 10.3 uV over the same band, and the bench gives 13.1 uV, with flicker noise and INV2 making up the rest (tests/test_noise_hand.py).

Crossings
~~~~~~~~~

The comparator benches were also run once outside CI at the crossings that the ranges of the specification allow, with ``make crossings`` on the netlist that the sign-off run on commit af401f1 extracted. Every row of the comparator held.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, cap, temperature, VDDD
     - Noise (uV rms)
     - INV1 residue (mV)
     - Decision down (ns)
     - Decision up (ns)
   * - ss_bcs_cold_low
     - ss, bcs, -40 C, 1.08 V
     - 11.12
     - -0.072
     - 398
     - 409
   * - ff_wcs_hot_low
     - ff, wcs, 85 C, 1.08 V
     - 14.80
     - 0.007
     - 386
     - 411
   * - sf_wcs_cold
     - sf, wcs, -40 C, 1.2 V
     - 10.48
     - 0.000
     - 336
     - 381
   * - fs_bcs_hot
     - fs, bcs, 85 C, 1.2 V
     - 15.55
     - 0.103
     - 431
     - 452

Both auto-zero loops showed no overshoot and no decision had the wrong sign at any crossing.

Halving the length of the INV1 input devices, which is the planted fault comparator_half_l, moves the noise at tt only from 13.12 to 13.30 uV in the same run, so that fault does not reach the 300 uV limit.
