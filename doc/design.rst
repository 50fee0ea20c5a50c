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

The sizes are in design/sar10.sizing.json, which ``make size`` (gigcap/sizing.py) writes; the search that chose INV1 and INV2 is described in doc/sizing.rst. Lengths and widths are in um.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W
     - L
   * - mn1, mp1
     - INV1
     - 2, 4
     - 4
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

The search of ``make size`` starts from the first cut, INV1 4/8 um and INV2 0.5/6 um at 500 kHz. The first cut (gigcap/firstcut.py, ``make firstcut``, run outside CI) starts from an operating-point sweep of diode-connected sg13_hv inverters, with the PMOS twice the NMOS width, at six lengths (1, 2, 4, 6, 8 and 16 um) and five widths (0.5, 1, 2, 4 and 8 um) at every corner. Because the trip point sits near 1.46 V on a 3.3 V supply, both devices run in strong inversion, and the sweep gives a gm/ID of only about 4 per volt for the pair. INV1 must pull the 19 pF array from VDDA to its trip point within N_az = 2 cycles (4 us), so the sweep keeps only inverters with at least 28.5 uS, which is six time constants in that time, at every corner. Transients then decide. The auto-zero bench must leave a residue within half an LSB at every corner, and both loops must show no overshoot after a small charge kick. The decision bench runs CLK at its shortest low time, 45 % of the period. It puts the MSB node 32 LSB on one side of the trip point for the high time and then half an LSB on the other side, and those decisions must come within 75 % of a quarter period; it then plays the 255 to 256 carry, 255.5 LSB below the trip point and then 0.45 LSB above it, and that decision must come within 75 % of the low time less 100 ns. The candidates are tried in order of current, with INV1 first. Among inverters of nearly equal current the larger gate is taken for INV1, where it lowers the flicker noise at no cost on the array node, and the smaller gate for INV2, which loads cc. A time-out or a failed simulation stops the first cut; a candidate is rejected only on its figures, and no limit in the sizing is in seconds.

The INV2 switch is 3 um wide. With a 0.5 um switch the INV2 loop overshoots after a kick: the autozero bench on the schematic of the chosen sizes, run once outside CI at the five corners with only mpz2 set to 0.5 um, gave 1.9 % at ss_wcs_cold and 4.0 % at fs_bcs_cold and under 0.002 % at the other three, against at most 0.003 % with the 3 um switch in ``make size``. In ``make size`` itself, INV2 at 0.5/2 um with INV1 at 2/6 um overshot by 24.5 % at ss_wcs_cold and 27.8 % at fs_bcs_cold (the rejected candidates in design/sar10.sizing.json).

``make size`` keeps the first cut's INV2 and its switches and takes INV1 at 2/4 um, the first cut's width-to-length ratio on a quarter of its gate area, with the clock at 625 kHz and N_az = 4 (doc/sizing.rst). At tt the model of the search gives 21.9 uA for INV1 and INV2 together at their auto-zero points. With the comparator on for 17 of every 781.25 clock periods at 0.8 kS/s, that is about 0.48 uA on average, estimated as the supply current times that fraction and not simulated: the supply bench is not built yet.

Layout
~~~~~~

The layout (gigcap/layout/comparator.py, run with ``klayout -zz``) is a list of stages that the row engine gigcap/layout/rows.py draws with the SG13_dev PCells (see Row layouts below). It takes every device size and connection from the generated netlist, so it follows the schematic, and a change planted in the generator reaches the extracted netlist too. It is 57.9 um by 24.9 um, as ``make layouts`` prints. NMOS devices sit in p+ rings tied to VSS and PMOS devices in n+ rings tied to VDDA, except mp3, whose ring and well are tied to VDDD and kept 4 um from the VDDA wells. Signals run on Metal3 in a channel between the PMOS and NMOS rows, and no track runs beside in2 where their spans overlap. cc sits between INV1 and INV2, with out1 on its Metal5 bottom plate and in2 on TopMetal1 over its top plate. IN is at the left edge towards the array, OUT, AZN, EN and ENN at the right edge, VDDA and VDDD on Metal2 straps along the top and VSS along the bottom.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from a whole sign-off run ``signoff run signoff/sar10.toml`` on commit c5054f5, on the array extracted with C only and the comparator extracted with R and C (parasitics = "rc": 1013 um2, 66 fF and 130 resistors of wiring). The benches load IN with the extracted capacitor array and its own node switches (design review DR15): the LSB reset is released at the falling edge of cycle 0 while the plates are at VSS, the plates ramp to VIN over 100 ns at the rising edge of cycle 1, and the PMOS hold releases the MSB node at the falling edge of cycle 1. Every plate follows one source, so a plate step moves IN as an equal step of VIN would, times the array's attenuation (0.954 to 0.962). They run N_az = 4 at 625 kHz. Every row of the comparator is met at every corner. The auto-zero, overshoot and decision rows are the project's own, set in signoff/sar10.toml, and the noise row is the specification's (at most 300 uV).

Noise at the input, in uV rms, and the decision-phase spot densities at the input, in nV/sqrt(Hz):

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision part
     - Held on IN
     - Held on in2
     - Total
     - White, 2 MHz
     - Flicker, 1 kHz
   * - tt
     - 18.51
     - 18.38
     - 1.63
     - 26.14
     - 17.14
     - 230.8
   * - ss_wcs_cold
     - 15.70
     - 15.56
     - 1.43
     - 22.15
     - 14.27
     - 198.1
   * - ff_bcs_hot
     - 20.82
     - 20.86
     - 1.91
     - 29.54
     - 19.55
     - 266.9
   * - sf_wcs_hot
     - 21.50
     - 19.70
     - 1.75
     - 29.22
     - 20.45
     - 263.1
   * - fs_bcs_cold
     - 15.13
     - 16.40
     - 1.54
     - 22.37
     - 13.54
     - 195.6

Auto-zero, in mV from the settled value after N_az = 4 cycles, and the overshoot after a charge kick, in %:

.. list-table::
   :header-rows: 1

   * - Corner
     - INV1 residue
     - INV2 residue
     - INV1 overshoot
     - INV2 overshoot
   * - tt
     - 0.000
     - 0.000
     - 0.0000
     - 0.0011
   * - ss_wcs_cold
     - 0.000
     - 0.000
     - 0.0000
     - 0.0020
   * - ff_bcs_hot
     - 0.000
     - 0.000
     - 0.0000
     - 0.0007
   * - sf_wcs_hot
     - 0.000
     - 0.000
     - 0.0000
     - 0.0004
   * - fs_bcs_cold
     - 0.000
     - 0.000
     - 0.0000
     - 0.0030

Decisions at CLK's shortest low time (0.72 us), in ns from the falling edge, and the smallest overdrive decided by the latching edge, in LSB of VIN. The searches resolve 1/256 LSB, so 0.004 is the least value they can report:

.. list-table::
   :header-rows: 1

   * - Corner
     - +0.5 after -32
     - -0.5 after +32
     - +0.45 after the carry
     - Bits 8 to 0
     - Bit 9 from below
     - Bit 9 from above
   * - tt
     - 308
     - 331
     - 335
     - 0.070
     - 0.031
     - 0.004
   * - ss_wcs_cold
     - 311
     - 348
     - 334
     - 0.074
     - 0.043
     - 0.004
   * - ff_bcs_hot
     - 299
     - 319
     - 330
     - 0.066
     - 0.039
     - 0.004
   * - sf_wcs_hot
     - 346
     - 383
     - 384
     - 0.113
     - 0.035
     - 0.004
   * - fs_bcs_cold
     - 264
     - 284
     - 282
     - 0.031
     - 0.035
     - 0.004

No decision had the wrong sign at any corner. The slowest decision is the one at -0.5 LSB after +32 LSB, 383 ns at sf_wcs_hot against the 400 ns of the own row, a quarter period, so this row has the least margin of the comparator. With the one cap_cmim that stood for the array before (CI run on commit 1ac899b) the same decision took 372 ns. Extraction slows the decisions by 25 to 40 % against the schematic in ``make size`` (223 ns and 308 ns at tt for the decision after -32 LSB), mostly more than the 29 % that the first-cut targets allow for. The band of bits 8 to 0 is 0.03 to 0.11 LSB, within the 0.164 LSB taken out of the DNL limit for the unit (doc/sizing.rst) but above the 0.05 LSB that design review DR22 sets as the comparator's goal. Bit 9, which starts from the balanced auto-zero point, is decided at 0.004 to 0.043 LSB. Bit 9 has a whole period in a conversion, so its window in the bench is the short one and its figures are upper bounds.

The noise has three parts, added as a root sum of squares because the held parts change from one conversion to the next. The decision part is the open-loop noise at the frozen auto-zero point, referred to the bottom plates and integrated from 1/(2 pi 10 T) to 1/T, 9.95 kHz to 625 kHz at the 1.6 us clock. The lower edge is the high-pass corner that the auto-zero sets for the last bit trial, ten periods after the shorts open; the upper edge is the noise bandwidth of a half-period decision window. The operating point is the auto-zero point, which the noise bench keeps by DC-only shorts across the open switches. The held parts are the closed-loop noise on IN while the INV1 short is closed, and the noise on in2 while the INV2 short is closed divided by the gain of INV1, each integrated from the same lower edge to 10 GHz, where the spectrum has long rolled off; noise below it is still the same at the bit 0 decision and cancels. The bench also prints the decision-phase spot densities at the input at 1 kHz (flicker) and 2 MHz (white), which the noise proof is to compare with the gm/ID model (design review DR20). INV1's gate is a quarter of the first cut's, so flicker noise makes up about two thirds of the power of the decision part at tt.

Three hand checks on the schematic at tt are tests (tests/test_noise_hand.py). The bench's decision part must lie within 0.85 to 1.3 times the root sum of squares of the channel noise of INV1 alone, 4kT (2/3) n / gm with n and gm from the auto-zero point, and of the bench's own 1 kHz density integrated as 1/f over the band, with INV2 and the pmos flicker slope (1.15) making up the difference; the bench's density at 2 MHz must lie within 1.0 to 1.25 times that of INV1 alone; and the held part must lie within 0.85 to 1.35 times kT/C of the schematic array's MSB node, 14.50 uV for 19.719 pF at 27 C.

Crossings
~~~~~~~~~

The comparator benches and the array's weights bench were also run once outside CI at the crossings that the ranges of the specification allow, with ``make crossings`` on the comparator and array that the sign-off run of commit c5054f5 extracted (the array with C only), N_az = 4 and the 1.6 us clock. Every row of the comparator and of the array held.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, cap, temperature, VDDD
     - Noise (uV rms)
     - INV1 residue (mV)
     - Decision down (ns)
     - Decision up (ns)
     - Carry (ns)
     - Narrowest array carry (LSB)
   * - ss_bcs_cold_low
     - ss, bcs, -40 C, 1.08 V
     - 22.97
     - 0.000
     - 302
     - 339
     - 324
     - -0.257
   * - ff_wcs_hot_low
     - ff, wcs, 85 C, 1.08 V
     - 28.50
     - 0.000
     - 296
     - 337
     - 326
     - -0.475
   * - sf_wcs_cold
     - sf, wcs, -40 C, 1.2 V
     - 21.69
     - 0.000
     - 265
     - 301
     - 286
     - -0.475
   * - fs_bcs_hot
     - fs, bcs, 85 C, 1.2 V
     - 30.12
     - 0.000
     - 342
     - 356
     - 372
     - -0.258

Both auto-zero loops showed no overshoot above 0.003 %, no decision had the wrong sign at any crossing, and the slowest decision was the carry at fs_bcs_hot, 372 ns. The array's carries follow the cap corner alone, as at the five corners.

Halving the length of the INV1 input devices, which is the planted fault comparator_half_l, moves the total noise at tt from 25.76 to 31.34 uV in the sign-off run on commit 1ac899b (the decision part from 17.73 to 20.48 uV, the part held on IN from 18.61 to 23.48 uV), so that fault does not reach the 300 uV limit and stays a listed miss. It moves the white spot density from 16.42 to 13.53 nV/sqrt(Hz) and the flicker density from 221.1 to 319.1 nV/sqrt(Hz), -18 % and +44 %, which the noise proof of design review DR20 is to see.

Capacitor array
---------------

The array ``cdac`` holds the two halves of the split array, the bridge between them and the two node switches. The MSB array of 16, 8, 4, 2 and 1 units (bits 9 to 5) has its top plates on the MSB node, and the LSB array of 16, 8, 4, 2 and 1 units (bits 4 to 0) and the termination unit on the LSB node. The bridge runs from the MSB node to the LSB node, with its bottom plate on the LSB node, whose parasitic the bridge equation takes in. Every unit is a cap_cmim of its own, top plate (TopMetal1) on the node and bottom plate (Metal5) on the bit, and no instance carries m=. The MSB node is held at VDDA by a PMOS-only switch whose drain sits in an n-well at VDDA, because the node comes down to about VSS in the bit 9 trial at a high input. The LSB node is reset to VSS by an NMOS-only switch.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - MSB
     - inout
     - VSS to VDDA
     - MSB node, the comparator's input
   * - LSB
     - inout
     - VSS - 0.3 V to VDDA
     - LSB node
   * - P9 to P5
     - input
     - VSS, VIN or VDDA
     - bottom plates of bits 9 to 5 (16, 8, 4, 2 and 1 units on the MSB node)
   * - P4 to P0
     - input
     - VSS, VIN or VDDA
     - bottom plates of bits 4 to 0 (16, 8, 4, 2 and 1 units on the LSB node)
   * - PT
     - input
     - VSS or VIN
     - bottom plate of the termination unit, which samples VIN and then stays at VSS
   * - MSBINITN
     - input
     - VDDA
     - MSB node held at VDDA while low
   * - LSBINIT
     - input
     - VDDA
     - LSB node held at VSS while high
   * - VDDA
     - supply
     - 3.3 V
     - source and n-well of the MSB hold switch
   * - VSS
     - ground
     - 0 V
     - dummies, guard lines, shield and substrate

Sizes
~~~~~

The sizes are those of design/sar10.sizing.json.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Value at tt
   * - unit
     - cap_cmim 20.2 x 20.2 um
     - 617.1 fF
   * - bridge
     - cap_cmim 20.2 x 21.69 um
     - 662.4 fF
   * - MSB hold switch (mmsb_init)
     - sg13_hv_pmos 18 um / 0.45 um, 2 fingers
     -
   * - LSB reset switch (mlsb_init)
     - sg13_hv_nmos 8.5 um / 0.45 um
     -

The bridge is sized from the C_par,LSB of the extracted array (doc/sizing.rst). The first layout carried the bridge of the 5 % estimate of C_par,LSB (984 fF, 20.2 x 21.9 um), and its extraction gave 781.6 fF, so the LSB side was heavy and the nominal carries of 32 codes were 0.26 to 0.48 LSB narrow. The bridge is now 20.2 x 21.69 um, from the extraction of the array with the 8.5 um LSB reset switch that ``make size`` chose for the end of the conversion (doc/sizing.rst).

Layout
~~~~~~

.. figure:: figures/cdac_floorplan.png
   :width: 100 %

   Floor plan of the array, rendered from build/gds/cdac.gds by gigcap/layout/figure.py (``make figures``). MIM in brown, TopMetal1 in orange, Metal5 in yellow, Metal4 in purple and the TopMetal2 shield in grey.

The layout (gigcap/layout/cdac.py, run with ``klayout -zz``) takes every size from the generated netlist. It is 336.1 um by 379.7 um (0.128 mm2), as ``make layouts`` prints. The 63 units and one spare stand in an 8 by 8 matrix at a pitch of 32.2 um, in common centroid: the single units (bit 5, bit 0 and the termination) and the spare fill the four central cells, and every other bit takes pairs of cells mirrored through the centre, handed out from the centre outwards so that each bit spreads over every radius. A ring of 36 dummy units on the same pitch surrounds the matrix, and the bridge sits above the ring between two dummies of its own size. Every dummy has both plates on VSS.

The top plates reach their nodes on TopMetal1. A channel between two rows of plates holds one line of the MSB or LSB node between two VSS rails, and the channels alternate between the nodes, so every row has an MSB line on one side and an LSB line on the other. A plate joins the line of its own node with a short stub through a gap in the rail. The lines end on a vertical spine of each node at the side of the array, with VSS bars between the spine and the ring and a VSS guard line outside it. VSS rungs stand between the plates of every row. So every edge of the MSB and LSB metal faces VSS within 4.1 um, apart from stretches of at most 1.8 um beside the stubs, and metal of the other node is at least 5.2 um away. A TopMetal2 plate on VSS covers all of it. The plate is wider than the 30 um that TopMetal2 may have without slits, so slits are cut over the VSS rails, where they open no MSB or LSB metal. Where ground wider than 30 um remains without a rail below it, as beside a bridge longer than about 30 um, the generator adds rows of slits there, and upright slits in the gaps between the bridge and its dummies. The committed bridge needs none of these, and they keep a bridge one unit larger buildable for the planted fault bridge_one_unit_off.

The bottom plates are wired on Metal4, one wire for each unit in the column gap to its left, down to a Metal5 bus for each bit below the array, where the ports are labelled. The wires run under a grounded Metal5 strip, tied to the rungs above it, which keeps them away from the lines of the other node. With the wires on Metal5 instead, each LSB unit coupled about 0.33 fF straight to the MSB node, which made the LSB side 1.7 % heavy and left the extracted weights 1.6 % from the equations. The strips brought that coupling to 0.04 to 0.05 fF a unit (extraction of commit 8f064f8).

The MSB hold switch sits below the MSB spine and the LSB reset switch below the LSB spine, each in a tap ring of its own. The drain of each reaches its spine through a via stack, and the reset switch's ring reaches the VSS guard above it.

``make check-layout`` (gigcap/checks/layout.py) reads build/gds/cdac.gds and checks what extraction cannot see: the matrix and its complete ring of dummies on VSS, the centroid of every bit of two or more units within 0.1 um of the centre, the single units and the spare in the four central cells, every plate on one labelled net, and the MSB and LSB wiring between VSS guards within 5 um and under the grounded TopMetal2 with its slits taken out. The planted faults no_dummy_ring and no_shield leave out the ring and the shield, and sign-off applies each to a copy and expects ``make check-layout`` to fail.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The array is clean in the kit's DRC deck and matches its schematic in LVS (105 devices and 17 ports). Magic's extraction with R and C gives 4210 fF and 6629 resistors of wiring (``signoff run --only drc,lvs,pex`` on commit 8f064f8), but 6322 of those resistors are the VSS mesh of the shield, rails and guards, 465 of them under 1 ohm. With them the decision bench took about 7 min at tt against 26 s with C only, which would put the whole sign-off past its budget, while the decisions at tt without the band searches moved by at most 0.11 ns between the R and C netlist, the same netlist with its VSS mesh merged, and the C netlist. So the array is signed off with C only, and signoff/pending keeps that as a tool row. The weights bench (benches/weights.sp) drives each bottom plate alone with both nodes floating and reads the MSB node, and then reads the capacitance of each node with the other plates at AC ground. C_par of a node is its whole capacitance less its own units and the bridge, so it holds the wiring to ground and to the plates of the other side. The figures below come from ``signoff sim signoff/sar10.toml weights`` at each corner on commit 3bc24e7, with C only. On the first bridge the R and C extraction of commit 8f064f8 and the C extraction of commit c5054f5 gave the same weights within 0.002 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit (fF)
     - Bridge (fF)
     - C_par,MSB (fF)
     - C_par,LSB (fF)
     - Attenuation
     - Bit 9, 8, 5 (LSB)
     - Bit 4, 3, 0 (LSB)
     - Carry DNL (LSB)
   * - tt
     - 617.1
     - 662.4
     - 840.4
     - 783.7
     - 0.958
     - 511.96, 255.98, 31.997
     - 16.034, 8.023, 1.002
     - -0.084 to 0.006
   * - ss_wcs_cold
     - 678.1
     - 728.0
     - 840.5
     - 783.7
     - 0.962
     - 511.91, 255.96, 31.994
     - 16.084, 8.047, 1.005
     - -0.181 to 0.008
   * - ff_bcs_hot
     - 556.0
     - 596.8
     - 840.3
     - 783.6
     - 0.954
     - 512.02, 256.01, 32.001
     - 15.974, 7.993, 0.998
     - -0.010 to 0.046
   * - sf_wcs_hot
     - 678.4
     - 728.3
     - 840.4
     - 783.8
     - 0.962
     - 511.91, 255.96, 31.994
     - 16.084, 8.047, 1.005
     - -0.181 to 0.008
   * - fs_bcs_cold
     - 555.8
     - 596.5
     - 840.5
     - 783.5
     - 0.954
     - 512.02, 256.02, 32.001
     - 15.974, 7.993, 0.998
     - -0.010 to 0.047

The carry DNL is the width of code 2^k - 1 less 1 LSB from the nominal weights, without mismatch or the comparator. Its low end is the carry from code 31 to 32. It follows the cap corner, because the units move against the wiring, which stays. At tt the weights agree with equations (1) to (4) fed with the extracted unit, bridge and C_par within 0.01 % on the MSB side and 0.26 % on the LSB side (bit 3, on commit 8f064f8), the rest being the coupling of the LSB-side wires to the MSB node. A test compares each weight within 1 % once the array is built (tests/test_weights_bench.py, run in CI after the layout). The project's own rows array_carry_max and array_carry_min hold these carries within the DNL limit at every corner.

Transfer
--------

The transfer bench (gigcap/benches/transfer.py) is a command bench on the extracted cdac, which signoff runs once at each corner and once for each of the 40 mismatch samples at tt. It runs the AC part of the weights bench on the extracted array under the models of the run, so the cap_cmim mismatch of a sample is in its weights, and hands the ten bit weights to the behavioural loop of gigcap/model.py. The loop takes the comparator of the same corner from design/comparator.figures.json, which ``make characterise`` writes from the noise, autozero and decision benches on the extracted comparator and array at every corner (CI rebuilds it and signoff compares the two). The inputs of the loop are referred to VIN and are listed below.

.. list-table::
   :header-rows: 1

   * - Input
     - Source
   * - Bit weights
     - AC weights of the extracted array at the corner or sample, in LSB of the array's own total
   * - Comparator noise
     - vn_in_uv of the noise bench (decision and held parts), drawn once for every decision
   * - kT/C noise
     - sqrt(kT/C) of the MSB node (31 units, C_par,MSB and the bridge in series with the LSB side) divided by the attenuation, drawn once for every conversion
   * - Offset
     - az_residue_mv of the autozero bench divided by the attenuation
   * - Decision band of bits 8 to 0
     - band_lsb of the decision bench. These bits follow an accept, so a reject by less than the band is kept, and their thresholds move down by the band
   * - Decision band of bit 9
     - band9_below_lsb of the decision bench. Bit 9 starts from the auto-zero point, where OUT rests on the reject side, so its threshold moves up by the band

The kT/C noise of the MSB node is counted on top of the held part of the comparator noise, which already holds most of it, so the noise of the loop is an upper bound. DNL and INL come from the transition levels of the noise-free loop with the bands and offset, in LSB of the average step, and INL is taken against the endpoint line. Gain error is the average step against VDDA/1024. SNDR comes from a 1024-point coherent FFT of a tone of 103 cycles at 0.8 kS/s (80.47 Hz) with an amplitude of 511.5 LSB (1648.4 mV) about VDDA/2 + LSB/4, converted with the noise, seed 20240. A run takes about 3 s.

The figures below come from ``signoff sim signoff/sar10.toml transfer`` on commit 741bab6.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL (LSB)
     - INL (LSB)
     - Gain error (%)
     - SNDR (dB)
   * - tt
     - -0.100 to 0.018
     - -0.074 to 0.072
     - -0.0004
     - 61.79
   * - ss_wcs_cold
     - -0.175 to 0.008
     - -0.169 to 0.164
     - -0.0010
     - 61.70
   * - ff_bcs_hot
     - -0.107 to 0.140
     - -0.040 to 0.124
     - 0.0004
     - 61.85
   * - sf_wcs_hot
     - -0.175 to 0.009
     - -0.169 to 0.164
     - -0.0010
     - 61.61
   * - fs_bcs_cold
     - -0.068 to 0.100
     - -0.040 to 0.084
     - 0.0004
     - 61.95

Every row holds with a margin of at least 0.52 LSB in DNL (dnl_min at sf_wcs_hot), 0.83 LSB in INL and 7.6 dB in SNDR. The DNL extremes sit at the mid-scale carry, where code 511 is widened and code 512 narrowed by the two bands together, and at the carry from code 31 to 32, which follows the cap corner as in the carry DNL of the array. The gain error stays far inside the 0.13 % of the stretch row, because the attenuation of the array scales the input and the trial levels alike.

Over the 40 mismatch samples at tt the figures spread as below.

.. list-table::
   :header-rows: 1

   * - Row
     - Least
     - Greatest
     - Mean
     - Standard deviation
   * - dnl_max_mc (LSB)
     - 0.004
     - 0.172 (sample 12)
     - 0.047
     - 0.051
   * - dnl_min_mc (LSB)
     - -0.298 (sample 26)
     - -0.100
     - -0.136
     - 0.044
   * - inl_max_mc (LSB)
     - 0.064
     - 0.189 (sample 26)
     - 0.114
     - 0.025
   * - inl_min_mc (LSB)
     - -0.192 (sample 26)
     - -0.058
     - -0.112
     - 0.028
   * - sndr_mc (dB)
     - 61.65 (sample 26)
     - 61.82
     - 61.76
     - 0.042

Sample 26 is the worst in four rows, and its DNL of -0.298 LSB leaves 0.40 LSB to the limit. The DNL of code 511 from the sample weights alone, without bands, has a standard deviation of 0.103 LSB over the 40 samples (95 % interval 0.084 to 0.132 LSB, read from the command logs of the same run), which holds the 0.090 LSB that ``make size`` predicts for the spread of the mid-scale step from the fitted A_C (doc/sizing.rst).

``make mc`` runs the same bench at tt over 500 mismatch samples with signoff's fixed seeds, by ``signoff sim signoff/sar10.toml transfer --corner tt --samples 500 -j 2 --out build/mc/sim``, and gigcap/studies/mc.py summarises build/mc/sim/spec/values.csv and the weights in each sample's command log into build/mc/summary.json. The sim writes to build/mc, so build/signoff/sar10 of the last sign-off run is left alone. The run below was made on the work tree of commit 8b69887, in which no tracked file had changed when it started, and took 16 min with two jobs on the shared machine (about 3.8 s a sample), inside the budget of 60 min on 8 cores. ``make mc WORKERS=8`` uses the whole machine.

.. list-table::
   :header-rows: 1

   * - Figure over 500 samples
     - Worst
     - Sample
     - Limit
   * - dnl_max_mc (LSB)
     - 0.365
     - 95
     - -0.7 to 0.7
   * - dnl_min_mc (LSB)
     - -0.298
     - 26
     - -0.7 to 0.7
   * - inl_max_mc (LSB)
     - 0.233
     - 95
     - -1 to 1
   * - inl_min_mc (LSB)
     - -0.203
     - 95
     - -1 to 1
   * - sndr_mc (dB)
     - 61.47
     - 95
     - at least 54

Every one of the 500 samples meets every mismatch row, and the least DNL margin is 0.335 LSB, at sample 95. Its DNL lies at the mid-scale carry. The weights alone make code 511 0.264 LSB wide, and the two decision bands widen it by about 0.10 LSB more. The DNL of code 511 from the sample weights alone has a mean of -0.087 LSB and a standard deviation of 0.0913 LSB over the 500 samples (95 % interval 0.0859 to 0.0973 LSB), which holds the 0.0897 LSB that the sizing predicts from the fitted A_C (0.0938 LSB at the upper end of the fit's interval). The sizing gives a chance of 5.7e-7 that any of 500 samples leaves the DNL limit, 2.8e-6 at the upper end of the fit's interval and 4.2e-3 with the kept 0.15 LSB used up. No failure in 500 samples agrees with these figures, but 500 samples bound the chance of failure of one sample only to below about 0.6 % (95 % confidence), far above the prediction.

.. figure:: figures/transfer_tt.png

   DNL, INL and the spectrum of the transfer bench at tt on the extracted array, drawn by ``make figures`` (gigcap/benches/transfer_figure.py). The small steps every 32 codes come from the LSB side weighing 0.2 % more than one MSB unit.

Three hand checks are tests (tests/test_transfer_bench.py). Ideal weights without noise give 61.96 dB within 0.3 dB. The ngspice weights of an array of ideal capacitors with the bridge 3 % above its equation (tests/cases/cdac_bridge_3pct.sp, the design review's DR5 case) follow equations (1) to (4) within 0.1 %, and the DNL at the mid-scale carry that the loop finds from them lies within 20 % of the equations' own value near -0.9 LSB. Once the array is built, the bench's weights at tt agree with those of the weights bench within 0.1 %. The planted fault bridge_one_unit_off draws the bridge one unit larger in ``make size``, which leaves missing codes (dnl_min of -1 LSB at tt and at every sample in a run of the patched project), and sign-off applies it to a copy and expects spec:dnl_min to fail.

Proof
-----

``make proof`` (gigcap/proof.py) compares the figures that the equations and the sizing predict before layout with ngspice at tt. The cells are taken from build/gds through ``signoff extract`` into build/extracted, as ``make characterise`` does, so a patched copy of the project is judged on its own layout. A figure misses when the prediction and the ngspice figure differ by more than the tolerance times the ngspice figure. A miss, a part that cannot run (a missing or unreadable input, a failed extraction or simulation) and a part that is not built fail the run. ``PARTS`` selects the parts, and the default ``all`` includes the two that are not built, so CI asks for ``PARTS="weights dnl noise"``.

.. list-table::
   :header-rows: 1

   * - Part
     - Prediction
     - ngspice
     - Tolerance
   * - weights
     - equations (1) to (4) with the fitted unit at tt (predictions.nodes of design/sar10.sizing.json) and the bridge and C_par of design/cdac.parasitics.json
     - the weights bench at tt on the extracted array
     - 1 % of each weight
   * - dnl
     - DNL of code 511 from the equations' transition levels, with the array of tests/cases/bridge_3pct.toml (bridge 3 % above its equation)
     - a transient of tests/cases/cdac_bridge_3pct.sp, the same array of ideal capacitors
     - 20 %
   * - noise
     - the gm/ID model of INV1 at tt (predictions.comparator_model): its white density and its 1 kHz flicker density, taken as 1/f, added at 2 MHz and at 1 kHz
     - sv_2meg_nv and sv_1k_nv of the noise bench at tt on the extracted comparator and array
     - 20 %
   * - current
     - not built, it needs the converter's supply bench
     -
     - 30 %
   * - wakeup
     - not built, it needs the converter's wake-up bench
     -
     - exact in cycles, 30 % on the auto-zero residue

The transient of the dnl part releases the LSB node at VSS, samples 1.65 V on every plate with the MSB node shorted to VDDA/2, and then applies codes 1, 511, 512 and 1023 in turn with both nodes floating. The MSB node moves with the trial level at one slope, so the DNL of code 511 is 1022 (V512 - V511) / (V1023 - V1) - 1, and VIN, the slope and the charge of the LSB node's release cancel.

The noise model owes nothing to a run of the comparator. ``make size`` takes the trip point, gm and the input-referred densities of INV1 from the gm/ID tables of lone sg13_hv devices (``make fit``), weights the two devices' densities by their gm, and refers the result to the bottom plates through the equations' attenuation (doc/sizing.rst). A test repeats the gm/ID sweep at INV1's length and gets the committed densities back within 0.2 %. The model holds INV1 alone at the tables' VDS of 1.65 V, while the bench also holds INV2, the switches and the extracted wiring, and the model's density at 2 MHz reads about 10 % below the bench. The total noise is not compared, because its part held on the array does not depend on INV1 and would hide a change of INV1 inside the tolerance (design review DR20).

The figures below come from ``make proof PARTS="weights dnl noise"`` on the work tree of commit 8b69887 with uncommitted changes, on the cells that ``make netlists layouts`` built from it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Prediction
     - ngspice
     - Ratio
     - Tolerance
   * - bit 9 weight (LSB)
     - 511.953
     - 511.957
     - 1.0000
     - 1 %
   * - bit 8 weight
     - 255.977
     - 255.984
     - 1.0000
     - 1 %
   * - bit 7 weight
     - 127.988
     - 127.992
     - 1.0000
     - 1 %
   * - bit 6 weight
     - 63.9942
     - 63.9942
     - 1.0000
     - 1 %
   * - bit 5 weight
     - 31.9971
     - 31.9972
     - 1.0000
     - 1 %
   * - bit 4 weight
     - 16.0453
     - 16.0342
     - 1.0007
     - 1 %
   * - bit 3 weight
     - 8.02263
     - 8.02254
     - 1.0000
     - 1 %
   * - bit 2 weight
     - 4.01131
     - 4.01109
     - 1.0001
     - 1 %
   * - bit 1 weight
     - 2.00566
     - 2.00369
     - 1.0010
     - 1 %
   * - bit 0 weight
     - 1.00283
     - 1.00203
     - 1.0008
     - 1 %
   * - DNL of code 511, bridge 3 % off (LSB)
     - -0.9002
     - -0.9004
     - 0.9997
     - 20 %
   * - density at 2 MHz (nV/sqrt(Hz))
     - 15.49
     - 17.14
     - 0.904
     - 20 %
   * - density at 1 kHz (nV/sqrt(Hz))
     - 223.0
     - 230.8
     - 0.966
     - 20 %

The weights of the LSB side differ most, by up to 0.1 %.

The planted fault comparator_half_l_proof applies the patch of comparator_half_l, which draws mn1 and mp1 at half their length (2 um), and expects ``make proof PARTS=noise`` to print ``proof: noise density at 1 kHz misses ngspice by more than 20 %``. In a scratch tree of commit 8b69887 with gigcap/proof.py and the Makefile of the work tree and with the patch, ``make netlists layouts`` and then ``make proof PARTS=noise`` gave 14.12 nV/sqrt(Hz) at 2 MHz (ratio 1.097, within the tolerance) and 333.1 nV/sqrt(Hz) at 1 kHz (ratio 0.670, a miss), and printed that line. The bench's densities moved by -18 % and +44 %. With the patch taken out again, the same copy gave the noise figures of the table above and passed. The gm/ID model of ``make size`` (gigcap.sizing.inverter), run outside CI on fresh gm/ID sweeps at tt, gives 10.33 and 316.6 nV/sqrt(Hz) at half L, -30 % and +42 % from its figures at 4 um, as design review DR20 estimates. The white row does not catch the fault, because the model already reads about 10 % low there on the unpatched comparator.

The tests of gigcap/proof.py (tests/test_proof.py) hold each tolerance with a prediction just inside and just outside it, above and below, for a positive and a negative figure, and make missing and garbled inputs fail. Hand calculations check the weights of bits 9 and 4 from the divider Cs / (32 Cu + C_par,LSB + Cs), the DNL of code 511 of the bridge case (-0.901 LSB) against both the equations and the transient, and the sum of the white and 1/f densities.

Bottom-plate switches
---------------------

``switches`` connects each of the eleven bottom plates of the array (P9 to P0 and the termination PT) either to VIN through a transmission gate or to a driver between VDDA and VSS. Every control comes from the one shifted track line and the ten shifted plate levels, all at VDDA, and every device is an sg13_hv device.

The gates of the transmission gates turn on slowly and off fast. The nmos gate line is charged by a long pmos (0.3/10 um) into a cap_cmim and discharged by a short nmos, and the pmos gate line is discharged by a long nmos (0.3/20 um) from its own cap_cmim and charged by a short pmos. At track start the plates therefore follow a ramp of about 0.3 to 0.6 us, which keeps the MSB node within VDDA + 0.2 V while the hold switch holds it (design review DR24). ``make size`` chooses each capacitor so that the full swing C VDDA / I_sat of the ramp is at least the 300 ns turn-on that its track runs found, at the corner where the long device conducts most.

Each driver has a pull-up pmos, turned on through a nand of the plate level and the enable, and a pull-down nmos whose gate rises through a slow nor of the level and the inverse enable (a long pmos into a cap_cmim). A plate therefore rises in tens of ns, so that the comparator keeps the low phase of CLK for its decision, and falls over about 0.1 us, so that the LSB node stays above VSS - 0.2 V when every plate falls at the end with the LSB reset closed. The pull-ups are sized from the pmos on-resistance at the corner of the largest R C so that a plate settles within 50 ns to 0.1 LSB of a full-scale step. The pull-downs are as wide as the nmos of the input gates.

A driver is enabled only with track low, the nmos gate line near VSS and the pmos gate line near VDDA, so it never overlaps its transmission gate. Bit 9 leaves VIN first. The other plates leave VIN only when a settle ramp (a long pmos into a cap_cmim, about 0.2 us) has followed the enable of bit 9's driver, with their own gate lines and enable. With every plate released at once, the pull-downs, still ramping, let the other plates float, and at VIN = 0 bit 9's rise carried them and the MSB node up to 4.18 V at tt on the schematic (design review DR29). VIN must therefore be held by a low-impedance source, or by a capacitor at the pin, through the first trial edge. Behind a source resistance the plates still on VIN follow bit 9 up, which lifts the MSB node above VDDA at a low input and loses sampled charge through the hold switch. The figures of this section are for an ideal source at VIN. At a full-scale input, the other plates then fall slowly while bit 9's strong pull-up holds its plate, which bounds the MSB node at its settled trial level (design review DR28). The termination has the same gate and driver with its level tied to VSS, so it samples VIN and then stays at VSS.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VIN
     - input
     - analog input, from a low-impedance source (see above)
   * - TRACK
     - input, VDDA
     - every plate on VIN while high
   * - PLATE9 to PLATE0
     - input, VDDA
     - plate level while TRACK is low, VDDA when high
   * - P9 to P0, PT
     - output
     - bottom plates of the array
   * - VDDA, VSS
     - supply
     -

Sizes
~~~~~

From design/sar10.sizing.json (``make size``), widths in um at the length of 0.45 um unless stated.

.. list-table::
   :header-rows: 1

   * - Bit
     - Units
     - Input gate (nmos and pmos)
     - Pull-up
     - Pull-down
   * - 9 and 4
     - 16
     - 3.0
     - 12.5 (2 fingers)
     - 3.0
   * - 8 and 3
     - 8
     - 1.5
     - 6.5
     - 1.5
   * - 7 and 2
     - 4
     - 1.0
     - 3.5
     - 1.0
   * - 6 and 1
     - 2
     - 0.5
     - 2.0
     - 0.5
   * - 5, 0 and termination
     - 1
     - 0.5
     - 1.0
     - 0.5

.. list-table::
   :header-rows: 1

   * - Ramp
     - Device (um)
     - cap_cmim (um square)
     - Full swing at tt, C VDDA / I_sat (ns)
   * - nmos gate lines, rise
     - pmos 0.3/10
     - 16.0
     - 424
   * - pmos gate lines, fall
     - nmos 0.3/20
     - 21.5
     - 456
   * - pull-down gate, rise
     - pmos 0.3/10
     - 16.0
     - 424
   * - settle before the other plates leave VIN
     - pmos 0.3/10
     - 13.0
     - 280

The hand figures are the capacitor's value times VDDA over the long device's saturation current, as ``make size`` writes them in predictions.ramps for every corner. tests/test_ramp_hand.py compares the 10 % to 90 % rise of the nmos gate ramp at tt in ngspice (426 ns) with 0.8 times the hand figure (339 ns); the device leaves saturation near VDDA, which slows the upper part, and the 10 % to 50 % rise agrees within 1 %.

Layout
~~~~~~

The cell is drawn by the row engine (below). Bit 9's gate lines and enable, the settle ramp and the release are the first stage, the other plates' gate lines and enable the second, and then each bit is one stage from P9 to P0 and PT. The ramp capacitors lie over the rows with their bottom plates on VSS. The plate outputs leave the top edge on Metal4 in the order of the array's buses, and the inputs the bottom edge. The cell is 402.1 um by 23.2 um.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The plates bench (benches/plates.sp) drives the extracted switches with ideal controls at VDDA into the extracted array, at VIN = 3.298 V for track start and the end of a conversion and at VIN = 0 for the bit 9 trial and its rejection with both nodes floating. The skew bench (benches/skew.sp) runs the first bit-trial edge at VIN = 3.298 V through the extracted level shifters, switches, array and comparator, from ideal logic at VDDD. Figures of the plates bench are from ``signoff sim signoff/sar10.toml plates`` and those of the skew bench from ``signoff sim signoff/sar10.toml skew supplyorder``, both on the cells of commit 96574db with the benches of commit 644d937 (the sign-off run's skew run at fs_bcs_cold had stopped on a time step too small without the rshunt option that skew.sp now carries).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_wcs_cold
     - ff_bcs_hot
     - sf_wcs_hot
     - fs_bcs_cold
     - Target
   * - MSB node peak at track start (V)
     - 3.403
     - 3.431
     - 3.390
     - 3.389
     - 3.424
     - at most 3.5
   * - plates from VIN when the hold opens (LSB)
     - 0.007
     - 0.006
     - 0.006
     - 0.073
     - 0.001
     - at most 0.1
   * - LSB node at the end (V)
     - -0.111
     - -0.107
     - -0.110
     - -0.116
     - -0.104
     - at least -0.2
   * - P9 rise, 10 % to 90 % (ns)
     - 10.3
     - 12.5
     - 8.8
     - 11.4
     - 9.1
     -
   * - P9 fall, 90 % to 10 % (ns)
     - 79
     - 74
     - 81
     - 103
     - 57
     -
   * - P9 within 0.1 LSB of VDDA after track falls (ns)
     - 51
     - 55
     - 48
     - 62
     - 41
     - at most 100
   * - P9 within 0.1 LSB of VSS after its level falls (ns)
     - 266
     - 257
     - 261
     - 347
     - 192
     - at most 720
   * - MSB node maximum in the bit 9 trial at VIN = 0 (V)
     - 3.105
     - 3.042
     - 3.153
     - 3.231
     - 3.029
     -
   * - bit 9 input gate, largest on-resistance over VIN (ohm)
     - 2872
     - 3192
     - 2574
     - 2972
     - 2712
     -
   * - bit 9 input gate at VIN = 0 (ohm)
     - 587
     - 508
     - 647
     - 705
     - 473
     -
   * - track line to the last plate crossing half its swing (ns)
     - 328
     - 316
     - 325
     - 428
     - 238
     -
   * - MSB node settled in the bit 9 trial (V)
     - -0.110
     - -0.112
     - -0.103
     - -0.071
     - -0.141
     -
   * - MSB node minimum over the edge (V)
     - -0.110
     - -0.112
     - -0.103
     - -0.071
     - -0.141
     - at least -0.3
   * - P9 minimum over the edge (V)
     - 3.210
     - 3.180
     - 3.227
     - 3.224
     - 3.190
     -

The MSB node's minimum over the first trial edge lies within 35 uV of its settled level at every corner, so the edge adds nothing measurable to the settled trial level. The planted fault fast_gate_ramp (tests/faults/fast_gate_ramp.patch) draws the capacitors of the gate lines at the cap_cmim minimum. In the faults check of the CI run on commit 9894aef the MSB node of its copy peaked at 3.53 to 3.65 V at track start, and the track_peak row failed. The largest on-resistance of the input gate is at mid-range, where neither device of the gate is strongly on. At VIN = 0 the MSB node overshoots its trial level (about 3.03 V) by up to 0.2 V while bit 9 rises in about 10 ns, because the other plates, still on VIN through their input gates, are lifted for a moment through those gates.

Crossings
~~~~~~~~~

``make crossings WORKERS=6`` on the cells that the sign-off run on the work tree of commit 96574db extracted, with the benches of commit 644d937, ran every bench of both cells once at the four crossings (about 10 minutes in all). Every row held. At ss with bcs at -40 C and VDDD 1.08 V (slow logic into fast loads) the MSB node peaked at 3.429 V at track start, the plates stood 0.003 LSB from VIN when the hold opened, the LSB node fell to -0.106 V at the end, the MSB node reached -0.097 V over the first trial edge and no lower than its settled level, the slowest shifter took 12.6 ns on a rising and 25.5 ns on a falling input, and the shifters drew 0.2 pA. The lowest MSB node over the first trial edge at any crossing was -0.138 V (fs_bcs_hot), the slowest plate fall 390 ns (ff_wcs_hot_low) and the largest shifter current 0.54 nA (ff_wcs_hot_low, inputs high).

Level shifters
--------------

``levelshift`` takes each control line of the SAR logic from VDDD to VDDA. Each line has an inverter at VDDD, two input nmos that pull one side of a full cross-coupled latch at VDDA to VSS, and an output inverter on each side that is used. The latch draws no static current in either state, and with both inputs at 0 V it holds its state, so without VDDD every output keeps its last value. The latch pmos are long (0.3/4 um) so that the input nmos, with VDDD as low as 1.08 V on their gates, can overturn them. The VDDA side is long throughout, because the minimum lengths leaked 1.6 nA in all at ff_bcs_hot against the bound of 1 nA.

comp_en, msb_hold and lsb_reset must rest in the safe state (comparator off, both nodes held) whenever VDDA is up and VDDD is not. Their latches carry two 2 x 2 um cap_cmim, one from the node that is high in the safe state to VDDA and one from the other node to VSS, so that the latch comes up in that state with VDDA. After a conversion, or after PD, the logic leaves these lines in the safe state, and a latch holds it when VDDD goes. az has no preset, so with VDDA up and VDDD down it can come up with AZN low. The held MSB node is then shorted through mpz1 to out1, which mnc1 clamps to VSS, and VDDA supplies current through the hold switch until VDDD is up and PD is high. VDDD must therefore come up with VDDA.

.. list-table::
   :header-rows: 1

   * - Line
     - Input (VDDD)
     - Outputs (VDDA)
     - Safe state without VDDD
   * - comp_en
     - COMP_EN_IN
     - EN, ENN
     - EN low, ENN high
   * - az
     - AZ_IN
     - AZN
     - any; with AZN low the held MSB node is shorted to the clamped out1
   * - msb_hold
     - MSB_HOLD_IN
     - MSBINITN
     - MSBINITN low (hold closed)
   * - lsb_reset
     - LSB_RESET_IN
     - LSBINIT
     - LSBINIT high (reset closed)
   * - track
     - TRACK_IN
     - TRACK
     - last state
   * - plate[9] to plate[0]
     - PLATE9_IN to PLATE0_IN
     - PLATE9 to PLATE0
     - last state

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
   * - inverter at VDDD
     - nmos 1.5/0.45, pmos 3.0/0.45
   * - input nmos
     - 2.0/1.0
   * - latch pmos
     - 0.3/4.0
   * - latch nmos
     - 0.3/2.0
   * - output inverter
     - nmos 0.3/1.0, pmos 0.5/1.0
   * - preset cap_cmim
     - 2 x 2

The cell is drawn by the row engine: one VDDA stage for each line, in the order of the table, with its preset capacitors over it, and the fifteen inverters at VDDD in one stage at the right end, since the two wells may not interleave. Inputs leave the bottom edge and outputs the top edge. The inverters drive up to about 0.1 pF of wiring to the farthest line (comp_en), which sets the delay of a falling input. The cell is 312.5 um by 28.4 um.

tests/test_shifter_hand.py estimates the delay of the track line on a rising input at tt from the devices' currents (the second half of the input edge, the latch node pulled down by the input nmos against the latch pmos, and the output inverter, with node capacitances from the gate areas and a gate capacitance of 4.44 fF/um2 measured with ngspice) and compares it with the schematic run of benches/shifter.sp within 30 %.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

The shifter bench (benches/shifter.sp) toggles every input at once and measures each line from half of VDDD at the input to half of VDDA at its output, and the static current at the operating points with every input low and every input high. The supply-order bench (benches/supplyorder.sp) ramps VDDA over 20 us with VDDD and the inputs at 0 V, then brings VDDD up with the state that PD leaves after an abort in a trial (track high, plates 1010011010), and ramps VDDD down again over 10 us. Figures of the shifter bench are from the sign-off run on the work tree of commit 96574db, and those of the supply-order bench from ``signoff sim signoff/sar10.toml skew supplyorder`` on the same cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_wcs_cold
     - ff_bcs_hot
     - sf_wcs_hot
     - fs_bcs_cold
     - Target
   * - slowest line, rising input (ns)
     - 11.1
     - 13.0
     - 11.0
     - 13.5
     - 8.6
     - at most 20
   * - slowest line, falling input (ns)
     - 16.6
     - 25.9
     - 14.7
     - 18.5
     - 14.8
     - at most 100
   * - static current, inputs low (nA)
     - 0.003
     - 0.0002
     - 0.367
     - 0.066
     - 0.0002
     - at most 1
   * - static current, inputs high (nA)
     - 0.003
     - 0.0002
     - 0.557
     - 0.278
     - 0.0002
     - at most 1
   * - safe lines out of state after VDDA alone
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - safe lines out of state after VDDD is removed
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - track and plate lines that lost their state
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The slowest falling input is comp_en, whose inverter at VDDD drives the longest wire. A falling line only starts a plate fall or a release, which have the high time of CLK, while a rising plate level must fit, with the plate's own settling, in the 100 ns that the decision leaves. Every output printed at both checks of the supply-order bench was within 40 nV of its rail.

SAR logic
---------

``sarlogic`` sequences every switch of the converter. It is written in SystemVerilog (rtl/sarlogic.sv), synthesised to sg13g2_stdcell and placed and routed by the flow under $FLOW_HOME on the ihp-sg13g2 platform (flow/sarlogic/, ``make sarlogic``), and signed off as a block by signoff/sarlogic.toml, which includes the locked signoff/sarlogic.limits.toml. Its outputs are at VDDD and reach the analog cells through ``levelshift``.

The sequencer is a five-bit binary code, {active, count}. Every cycle from the reset cycle to the bit 0 trial has active set, so comp_en is the active bit itself, and the count runs from 4 - N_AZ so that bit 0 is always count 15. N_AZ is a parameter of the RTL, 4 as in design/sar10.sizing.json, and tests/test_sarlogic_rtl.py holds the two equal. After bit 0 comes one end code and then idle. The clock reaches the sequencer through an instantiated sg13g2_lgcp_1, which is open in every code but idle and in idle when a START edge is seen, because the flow's platform will not infer that cell.

Every control comes from flip-flops on the edge that the conversion table names. The rising-edge flip-flops hold the sequencer, comp_en, eoc, track, the accepted bits and d[0]; the falling-edge flip-flops hold the release of both node switches, az and the raised trial bits. msb_hold and lsb_reset are each the gate of comp_en (rising edge) and a release flip-flop (falling edge), and a plate level is the gate of its raised bit (falling edge) and its accepted bit (rising edge). Only one input of each such gate changes on any edge, so the gate cannot glitch.

PD clears the sequencer, eoc and the release flip-flops asynchronously through two release flip-flops, which PD clears at once and which free the logic two rising edges after PD falls. Every cleared state is safe (comp_en low, both node switches held, az low, eoc low), so PD acts without the clock, and no combinational path runs from pd to an output. track, the plate registers and D have no reset and are neither cleared nor clocked while PD is high, so an abort never moves a plate and D is held. The reset cycle of the next conversion returns the plates to VSS while both nodes are held. START passes two synchroniser flip-flops and an edge detector that is held cleared until the logic is free, so a START already high at the release of PD starts exactly one conversion, and a START edge during a conversion is ignored.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - CLK
   * - start
     - input
     - START, asynchronous, through two synchroniser flip-flops
   * - pd
     - input
     - PD, asynchronous, active high
   * - comp
     - input
     - INV3 output, high when the trial bit is kept
   * - d[9:0]
     - output
     - result; d[9:1] follow the accepted bits during a conversion, d[0] changes at its end
   * - eoc
     - output
     - EOC
   * - comp_en
     - output
     - comparator powered
   * - az
     - output
     - INV1 and INV2 shorts closed
   * - msb_hold
     - output
     - MSB node held at VDDA
   * - lsb_reset
     - output
     - LSB node held at VSS
   * - track
     - output
     - every bottom plate on VIN
   * - plate[9:0]
     - output
     - bottom plate level of each bit while track is low

States and edges
~~~~~~~~~~~~~~~~

With N_AZ = 4 a conversion takes 17 cycles. Each row gives the code during the cycle and the edges at which outputs move; "rise" is the rising edge that ends the cycle and "fall" the falling edge inside it.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Code
     - Outputs
   * - idle
     - 0_0000
     - comp_en low, both nodes held, clock gated off; a START edge gives the reset code at rise
   * - 0 (reset)
     - 1_0000
     - comp_en rose at the rise that entered it; lsb_reset releases at fall; the plates return to VSS at fall after an abort; track rises at rise
   * - 1 (track)
     - 1_0001
     - msb_hold releases and az rises at fall
   * - 2 to 5 (auto-zero)
     - 1_0010 to 1_0101
     - in the last, az falls and plate[9] rises at fall; track falls at rise
   * - 6 to 15 (bit 9 to bit 0)
     - 1_0110 to 1_1111
     - comp is taken at rise, a rejected bit falls at rise and the next trial bit rises at the following fall
   * - end
     - 0_0001
     - comp_en falls and both node switches close at the rise that entered it, eoc rises there, d[0] is taken there; every plate falls at fall

Figures
~~~~~~~

The flow and the block's own sign-off were run on the tree of commit 80fc9a3 with the files of this section (``make sarlogic WORKERS=4`` in 89 s, then ``signoff run -j 4 signoff/sarlogic.toml --record`` in 84 s), which ended in SIGNOFF PASS with 28 checks passed and wrote runs/signoff.csv.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - flip-flops
     - 36 (sg13g2_dfrbpq_1) and one sg13g2_lgcp_1
   * - synthesised cells
     - 192 (177 logic cells, buffers and ties aside, against 150 planned and 225 allowed)
   * - placed cells, no fill
     - 291, with 25 tie cells and 75 buffers that the flow adds
   * - cell area
     - 4144 um2, in a core of 6024 um2 and a die of 120 x 120 um
   * - coverage of the testbench
     - 100 % of 47 lines and of 23 branches
   * - mutants caught
     - 28 of 30 over all modules, 20 of 20 in control logic
   * - power at typ on the codes run
     - 3.42 uW, of which 53 nW leakage

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Leakage, Liberty (nA at the corner's VDDD)
   * - slow_1p08V_125C
     - 19.58
     - 0.27
     - about 219
   * - typ_1p20V_25C
     - 19.75
     - 0.19
     - about 44
   * - fast_1p32V_m40C
     - 19.83
     - 0.14
     - about 86

The setup slack is the 20 ns bound from pd to the release flip-flops; the paths of the clock have about 498 ns in hand. The leakage was read with OpenROAD's report_power on the final database of a run of the same flow on the same RTL, one Liberty at a time. Outputs that move on a falling edge are timed from that edge, through two false paths limited to those ports, because a budget counted from the rising edge leaves them no time. The two surviving mutants change no output: one keeps the clock gate open in idle and the other clears plate registers that are already zero.

The block is larger than planned. It has 36 flip-flops, not about 25, because the plates and both node switches move on both edges, and its leakage at typ of about 44 nA is above the 17 nA of the plan (see Leakage below).

Testbench and state sweep
~~~~~~~~~~~~~~~~~~~~~~~~~

tb/sarlogic_tb.sv runs under Verilator (``make sarlogic-bench``, four runs in about 0.2 s after a 20 s build) and ends with BENCH PASS. It converts codes from a comparator model on a fixed seed, 0, 255, 256, 511, 512 and 1023 among them, and checks every edge of every control against the conversion table and that track and a plate level, or a node switch and a plate, never change on the same edge (after an abort, track and a stale plate may fall together in the next reset cycle while both nodes are held). It raises PD in every cycle of a conversion with CLK running and with CLK stopped at once, and holds START high through the release of PD. The planted fault pd_needs_clock makes PD clear the controls only at a clock edge, and the bench fails on it.

``make check-states`` (gigcap/checks/states.py) loads every state of the sequencer and control flip-flops (state[3:0], comp_en, eoc, lsb_free, msb_free and az, 512 states) into an Icarus Verilog run of the synthesised netlist with the kit's cell models, with PD and START low, and counts the rising edges until the clock gate stays shut for a whole high phase. On the netlist above every state reached idle within 17 cycles, one conversion, with comp_en low, which is the reset code's own path: reset, track, four auto-zero cycles, ten trials and the end. 272 states reached idle with eoc high; the check counts them but cannot judge them, because eoc high in idle is right where D holds a finished conversion.

SPICE view
~~~~~~~~~~

build/netlists/sarlogic.spice is the routed block at transistor level. gigcap/generators/sarlogic.py writes it in ``make netlists`` from the flow's final netlist (build/sarlogic/results/ihp-sg13g2/sarlogic/base/6_final.v), so ``make sarlogic`` must run first. It is one subcircuit, sarlogic, with one instance for each cell of that netlist, connected to the kit's sg13g2_stdcell subcircuit of the same name in the pin order of the kit's stdcell SPICE, which the generator reads under $PDK_ROOT as it runs. Every supply pin of a cell goes to the block's VDD or VSS. Instance and net names keep only letters, digits and single underscores (``\keep[1]$_SDFFE_PP0P_`` becomes xkeep_1_SDFFE_PP0P), while the ports keep the labels of the layout.

.. list-table::
   :header-rows: 1

   * - Position
     - Ports of .subckt sarlogic
   * - 1 to 4
     - clk start pd comp
   * - 5 to 14
     - d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0]
   * - 15 to 20
     - eoc comp_en az msb_hold lsb_reset track
   * - 21 to 30
     - plate[9] plate[8] plate[7] plate[6] plate[5] plate[4] plate[3] plate[2] plate[1] plate[0]
   * - 31, 32
     - VDD VSS

VDD is the block's supply pin as the flow names it, and the top ties it to VDDD. The view holds the 291 placed cells of the block. The 92 sg13g2_fill_1 and 472 sg13g2_fill_2 cells are placed but are not in the flow's netlist, and their subcircuits in the kit hold no devices, so they are left out and LVS sees only their rails. The platform placed no tap cells (its tap-cell step left the floorplan as it was), and the kit's DRC deck finds no error in the block. The generator fails on a missing netlist, a cell type or pin that the kit's stdcell SPICE lacks, ports other than those of rtl/sarlogic.sv, an assign statement, a connection it cannot read, and two names that become one; an open pin gets a net of its own (tests/test_sarlogic_netlist.py).

The generator also writes the count of each cell type to build/netlists/sarlogic.cells.json.

Cell of sar10
~~~~~~~~~~~~~

sarlogic is a cell of signoff/sar10.toml, with build/sarlogic/final.gds as its layout and the SPICE view as its schematic, extracted with C only. A scratch configuration with the limits of sar10 and this cell alone, run with ``signoff run --only drc,lvs,pex`` on the work tree of commit 8b69887, passed all three checks:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - no violation in the kit's deck; density rules are left to a finished tile, and signoff runs no antenna rules
   * - LVS
     - 2486 devices and 32 ports match, with device sizes; only kit cells are inside, none of them a black box
   * - PEX
     - 1939 fF of wiring
   * - area
     - 14400 um2 (the 120 x 120 um die)

Logic bench
~~~~~~~~~~~

benches/logic.sp runs the SAR logic at transistor level from set states. Six copies share one clock of 50 ns, which is 20 times faster than the converter's 1 us, so that the run stays short. The figures are logical, so only the cells' own delays must fit the period. Five rising edges are simulated. Each copy starts from a state set with .ic on the slave node (net5) of each of its 36 flip-flops, with CLK low.

.. list-table::
   :header-rows: 1

   * - Copy
     - Starting state and inputs
     - Expected
   * - xzeros
     - every flip-flop low, PD and START low
     - idle at once, eoc low
   * - xones
     - every flip-flop high (bit 0 with the controls of a trial on), PD and START low
     - idle after two edges, eoc high because D holds a finished conversion
   * - xillegal
     - the unused code 0_1010 (active bit clear, count of the bit 5 trial) with eoc, lsb_free, msb_free, az, track and raised[5] set, PD and START low
     - idle after one edge, eoc low
   * - xstop
     - the bit 4 trial; after one edge CLK stops low and PD rises at once
     - comparator off, both nodes held and eoc low, without a clock edge
   * - xrelease
     - every flip-flop low, PD and START high; PD falls after two edges and START stays high
     - one conversion starts, at the fifth edge
   * - xheld
     - the bit 0 trial with START high since the conversion began, which it stays
     - the conversion ends and no other starts

The binary-coded sequencer has no separate idle bit, so the idle-and-trial state of design review DR21 is taken as an unused code whose count is that of a trial, with the controls of a trial set. The state is sampled a quarter period after each rising edge. cycles_to_idle is the number of edges after which the sequencer's code stays at idle to the end of the run, comparator_on_at_idle and eoc_at_idle are read at the end, and comparator_on_in_pd counts comp_en high half a period after PD and at the end. conversions_started counts the rising edges of comp_en of xrelease and xheld together and must be exactly one. A START held through a whole conversion is thus split in two: xrelease must start its conversion, and xheld, which starts from the state that the conversion leaves, must start no other. The middle of that conversion is not simulated here, and the Verilator testbench and ``make check-states`` cover it.

Runs of this deck on the work tree of commit 8b69887 have not yet given its figures. With ``signoff sim`` on a scratch configuration at tt, the six copies on the extracted block had not finished after 11 min, when the run was stopped, and on the schematic view (``--schematic``) they reached signoff's time-out of 30 min. One copy alone, cut out of the same deck and run in ngspice on the schematic view at tt, took 63 to 100 s, of which about 30 s were the operating point (in gmin stepping) and 26 to 40 s the five edges; the copy from every flip-flop high gave cycles_to_idle = 2, as counted by hand. On the extracted block the operating point of one copy was still in gmin stepping after 10 min. The bench is therefore not yet in signoff/sar10.toml.

Leakage
~~~~~~~

``make size`` still counts the planned logic of 25 flip-flops, 100 nand2 and 25 inverters, from the leakage that ``make fit`` measures for sg13g2_dfrbp_1, sg13g2_nand2_1 and sg13g2_inv_1 at every corner. The routed block has 291 cells, 36 of them sg13g2_dfrbpq_1. One ngspice operating point of the whole SAR logic view in idle (the release flip-flops set and every other flip-flop clear), run once outside CI on the work tree of commit 8b69887, gave 43.1 nA at tt and 2323 nA at ff_bcs_hot, against 20.7 nA and 1141 nA for the planned logic in design/sar10.sizing.json.

A trial of ``make size`` that counted the routed block's cells, each type scaled from the measured cells by the kit's typical Liberty, stopped with "no point of 160 trials holds every modelled row". At ff_bcs_hot the logic alone takes 2.32 uA and the array 0.12 uA, more than the 2.4 uA (0.8 of the 3 uA current row) that the search allows the whole converter, whatever the comparator. The committed point would draw about 2.94 uA there, under the row but without the margin that the sizing keeps. The sizing therefore still holds the planned logic, and signoff/pending lists the gap until the logic leaks less or its rail is switched off between conversions.

Converter top
-------------

``sar10`` joins the five cells. The SAR logic drives the level shifters at VDDD, the shifted lines drive the comparator, the node switches of the array and the bottom-plate switches at VDDA, and the comparator's OUT returns to the logic at VDDD. The MSB node runs from the array to the comparator's IN and to nothing else, and the LSB node stays inside the array. The termination plate PT joins the switches to the array.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VIN
     - input
     - 0 to VDDA
     - analog input, from a low-impedance source or a capacitor at the pin through the first trial edge
   * - CLK
     - input
     - VDDD
     - conversion clock, 625 kHz in the committed sizing, low time 45 % to 55 % of the period
   * - START
     - input
     - VDDD
     - a rising edge starts a conversion; a level already high when PD is released starts exactly one
   * - PD
     - input
     - VDDD
     - power-down, active high, high while the supplies come up
   * - D9 to D0
     - output
     - VDDD
     - result, held until the next conversion
   * - EOC
     - output
     - VDDD
     - high when D holds a finished conversion
   * - VDDA
     - supply
     - 3.3 V
     - analog supply and reference
   * - VDDD
     - supply
     - 1.2 V
     - logic supply, 1.08 V to 1.32 V, must come up with VDDA
   * - VSS
     - ground
     - 0 V
     - common ground

Netlist
~~~~~~~

gigcap/generators/sar10.py writes build/netlists/sar10.spice in .venv-hdl21 (``make netlists``). It reads the port order of each cell from the subcircuit line of its netlist in build/netlists, declares each cell as an Hdl21 ExternalModule and wires it from one table of cell port to top net, so a cell whose ports differ from the table stops the build. The top's pin list is PORTS in the same file. With ``--logic sarlogic_gates --name sar10_gates`` the same generator writes build/netlists/sar10_gates.spice, the top with the XSPICE form of the logic for the benches below.

.. list-table::
   :header-rows: 1

   * - Net
     - Driven by
     - Reaches
   * - comp_en, az, msb_hold, lsb_reset
     - sarlogic
     - levelshift COMP_EN_IN, AZ_IN, MSB_HOLD_IN, LSB_RESET_IN
   * - track_logic, plate9_logic to plate0_logic
     - sarlogic track, plate[9:0]
     - levelshift TRACK_IN, PLATE9_IN to PLATE0_IN
   * - en, enn, azn
     - levelshift EN, ENN, AZN
     - comparator EN, ENN, AZN
   * - msbinitn, lsbinit
     - levelshift MSBINITN, LSBINIT
     - cdac MSBINITN, LSBINIT
   * - track, plate9 to plate0
     - levelshift TRACK, PLATE9 to PLATE0
     - switches TRACK, PLATE9 to PLATE0
   * - p9 to p0, pt
     - switches P9 to P0, PT
     - cdac P9 to P0, PT
   * - msb
     - cdac MSB
     - comparator IN
   * - comp
     - comparator OUT
     - sarlogic comp
   * - lsb
     - cdac LSB
     - nothing else; kept for probing

sarlogic's supply port is VDD, which the top ties to VDDD. tests/test_sar10_netlist.py generates the top from stub netlists and from the built ones and checks the port line, each cell once, every port of every cell wired as in the table above, every inner net on two pins or more (lsb aside), no two nets that differ only in case, and no parameter on any instance. It also checks that a cell with an extra or a missing port, or a missing netlist, fails and leaves no stale output.

Layout
~~~~~~

The layout of ``sar10`` (gigcap/layout/sar10.py, run with ``klayout -zz`` by ``make layouts``) places the five cells as they are built: comparator, cdac, switches and levelshift from build/gds, and the routed SAR logic from build/sarlogic/final.gds, which ``make sarlogic`` must have written. Every connection comes from build/netlists/sar10.spice, with each cell's port order read from its own netlist, and every pin from the port labels of the cell. The script fails if the netlist lacks one of the five cells or holds one twice, if a port has no pin in its cell, or if the MSB node reaches anything but the cdac and the comparator's IN.

The array stands at the top. The switches lie below it, with their right edges in line, then the level shifters and then the SAR logic, so no digital line crosses the array. The comparator is placed mirrored beside the MSB hold switch at the lower left of the array, so that its IN faces the array. The MSB node is tapped on the hold switch's Metal4 drain riser, 3 um above the switch ring, and reaches IN on a Metal3 line of about 10 um across a 4 um gap that no other wire enters. The LSB node stays inside the cdac. Each bottom-plate bus of the array is reached by a Metal4 riser in a column clear of the array's own wires, with a Via4 on its bus, and the gates of both node switches by a via stack on their Metal2 gate bars and a Metal4 riser down to the channel below the array.

Every other signal is routed by gigcap/layout/route.py on a grid of Metal3 along x and Metal4 along y, in the channels around the cells, which are kept out with a margin of 1 um. The grid has a line through every pin and further lines at a pitch of 0.8 um, at least 0.48 um apart, and wires are 0.2 um wide. Where two lines are closer than 0.55 um, a node next to a wire end is kept for that wire's net, which holds the 0.21 um metal space at via ends. Nets are routed in order of their extent, longest first, and each net joins its nearest remaining pin to the tree it has so far. The SAR logic's Metal2 pins are taken out of the block on Metal2 and onto the grid through a via stack. The level shifters and the logic are moved sideways by the least amount that keeps their pin lines 0.53 um from those of the cells above.

Three TopMetal1 trunks, 2 um wide, run up the left channel for VDDD, VSS and VDDA, over the signal wiring, which keeps 1 um from their via stacks. The Metal2 straps of the comparator, switches and level shifters are extended to their trunk and stacked up to it, the array's VDDA is taken from the n-tap ring of the hold switch and its VSS from the TopMetal2 shield by a TopMetal2 strap, and the SAR logic's lower TopMetal2 rings are extended to the VDDD and VSS trunks. The ports are labelled in the top cell on datatype 25 of their metal.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Place
   * - VIN
     - Metal3
     - left edge, between the switches and the level shifters
   * - CLK, START, PD, EOC
     - Metal4
     - bottom edge, under their pins of the SAR logic
   * - D9 to D0
     - Metal4
     - bottom edge, 2.4 um apart
   * - VDDA, VDDD, VSS
     - TopMetal1
     - trunks at the left edge

The layout is 417.45 um by 604.19 um (0.252 mm2), as ``make layouts`` prints, with the array at (79.98, 224.54) and the SAR logic at (59.1, 11). That is far above the 150000 um2 of the stretch row area. The boxes of the five cells alone add up to 161189 um2, of which the array takes 127593 um2, so the row cannot be met by placement while the array keeps its 32.2 um pitch.

The layout was checked on the work tree of commit 8b69887 with a scratch configuration that adds sarlogic (layout build/sarlogic/final.gds) and sar10 (parasitics "c", lef views/sar10.lef) to the library of signoff/sar10.toml, by ``signoff run --only drc,lvs,pex,lef,rebuilt``. Every check passed for all six cells. The kit's DRC deck found no error in sar10, and LVS matched 2953 devices and 18 ports against build/netlists/sar10.spice, with sarlogic at transistor level from build/netlists/sarlogic.spice (2486 devices and 32 ports in its own LVS). Extraction with C only gave 8965 fF of wiring. A run of the same layout with parasitics "rc" gave 20469 resistors in 75 s, where the cdac alone gives 6629, mostly its VSS mesh (see Capacitor array), so sar10 takes C only, as cdac does. Density rules were not run. The kit's antenna deck, run once outside signoff on build/gds/sar10.gds (``run_drc.py --antenna_only`` of the kit's klayout folder), reports 4 errors of Ant.e_TopMetal2: the gates that the termination tile of the switches ties to VSS reach the array's TopMetal2 shield through VSS, a cumulative ratio of about 142000 against 20000 with a protection diode. VSS is tied to the substrate by every p-tap ring, and whether that clears the rule was not judged.

VIN runs on Metal3 in the channel between the switches and the level shifters, beside the shifted track and plate lines, so it must be driven from a low-impedance source, as the switches already require. The comparator's OUT, a VDDD line, runs down the left channel to the logic, about 54 um from the MSB tap on the far side of the comparator.

Abstract
~~~~~~~~

views/sar10.lef is the LEF abstract of the layout, written by gigcap/views/lef.py from build/gds/sar10.gds (``make views``, into build/views/sar10.lef). Each port is a pin on the metal of its label: the stubs at the edges for the signals and the trunks for the supplies, with D9 to D0 and EOC as outputs because they are driven by the SAR logic (from the ports of build/sarlogic/synth.v). Every other piece of metal lies under an obstruction: each placed cell whole on every metal that it uses, and the top's own wiring closed over gaps under 6 um, kept 0.5 um from the pins. The lef and rebuilt checks of that scratch run passed (size 417.445 by 604.19 um, 18 pins, no metal uncovered, and views/sar10.lef equal to build/views/sar10.lef).

Logic for the benches
~~~~~~~~~~~~~~~~~~~~~

The carries, range and supply benches simulate the routed SAR logic as XSPICE digital gates, because at transistor level a conversion takes about four times as long. gigcap/generators/sarlogic_gates.py reads the routed netlist build/sarlogic/results/ihp-sg13g2/sarlogic/base/6_final.v and writes build/netlists/sarlogic_gates.spice (``make netlists``), the subcircuit sarlogic_gates with the ports of sarlogic in the same order. Each kit cell becomes one or more of ngspice's digital primitives (d_and, d_dff and the like) (sg13g2_dfrbpq_1 a d_dff with an inverted reset, sg13g2_lgcp_1 a d_dlatch open while CLK is low and an and, sg13g2_mux2_1 two and-or paths and the consensus term). A cell type without such a form stops the generator, as do an open input, a net with two drivers, a net that is read and never driven, and ports other than sarlogic's.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - gate delay
     - 30 ps; 300 ps for sg13g2_dlygate4sd3_1
   * - flip-flop, clock and reset to output
     - 400 ps, longer than any path through the clock tree, so that no hold race appears
   * - inputs (clk, start, pd, comp)
     - switch at (VDD + VSS) / 2
   * - outputs
     - 2 kohm to VDD or VSS, following a 200 ps ramp of the gate's output

The gates draw no current of their own, so only the charge that the outputs give the level shifters comes from VDDD. The logic's leakage and its internal switching are therefore missing from the supply bench, and its timing is that of the delays above, not of the cells.

tests/test_sarlogic_gates.py converts the routed netlist and runs it in ngspice at 625 kHz against a comparator model that keeps a trial bit while the code at its input is above the plate code. It checks the codes 0, 255, 256, 511, 512 and 1023, that every edge of comp_en, az, msb_hold, lsb_reset, track, plate[9:0] and eoc falls on the clock edge that the conversion table names (within 5 ns after it), that START passes two synchroniser stages, that PD raised in the bit 4 trial with CLK stopped clears comp_en, az and eoc and closes both node switches within 5 ns while track and the plates stay, and that a START held high through the release of PD starts exactly one conversion (code 300). All pass on the routed netlist of the 15:20 UTC ``make sarlogic`` run on the work tree of commit 8b69887. The test needs that netlist and is skipped without it, unless GIGCAP_LAYOUT=1, when its absence fails. A toy netlist in tests/cases checks the primitives of four cell types by hand and that the broken netlists above fail.

Benches
~~~~~~~

The top-level benches instantiate sar10_gates or sar10 with the analog cells that signoff supplies, at the corner's VDDA and VDDD. Their decks are in benches/. Each bench starts with PD high, releases it after two cycles and starts every conversion with a START edge a quarter period before the rising edge that lies three edges ahead of the reset cycle.

.. list-table::
   :header-rows: 1

   * - Bench
     - Logic
     - Runs
     - Figures
   * - range
     - XSPICE
     - VIN 3.298 V: a whole conversion, aborts by PD in the bit 0 trial 2 ns before the rising edge that latches bit 0, 2 ns before the falling edge that raises it and in the middle of its low phase, and the reset cycle after; then an abort in that mid-phase with CLK stopped at once, an abort in the auto-zero, and a whole conversion at VIN = 0 (185 cycles in two runs)
     - node_max_v, node_min_v over both nodes and both runs; code_full (1023) and code_zero (0), read with EOC high, -1 without it
   * - carries
     - XSPICE
     - conversions at 512 and 32 LSB whose bit 9 and bit 5 residues give those transitions, the 256 transition interpolated; then conversions 0.3 LSB below and above each of the three transitions (8 conversions, CLK low for 45 %)
     - dnl_max_lsb, dnl_min_lsb over codes 31, 32, 255, 256, 511 and 512; wrong_codes; t512_lsb, t256_lsb, t32_lsb
   * - supply
     - XSPICE
     - one conversion at mid-scale with the three cycles of START before it, eight idle cycles with CLK running, then an operating point in idle
     - iavg_ua over 1.25 ms, its VDDA and VDDD parts, q_conv_pc, idle_cycles_na, idle_op_na
   * - powerdown
     - transistor level
     - operating point with PD high, CLK and START low, VIN at mid-scale
     - ipd_na, its VDDA and VDDD parts
   * - wakeup
     - transistor level
     - a conversion at 700.5 LSB, PD in the following low phase, CLK stopped three cycles later, VIN moved to 300.5 LSB, START raised 4 us before the release and held; then PD in the bit 4 trial with CLK stopped at once
     - t_valid_us, false_eoc, eoc_clear_ns, conversion_cycles, ipd_stopped_na

The carries bench reads each transition from the residue of the trial that decides it: the MSB node 3 ns before the deciding rising edge, less its value 10 ns before the plates leave VIN, divided by the attenuation and the LSB. The attenuation comes from the two residues of the same trial in the pair, whose inputs are 0.6 LSB apart. One conversion of the pair gives the transition of the carry and, from its bit 0 trial, the transition below (code k - 1) or above (code k + 1), so the pair gives the width of codes k - 1 and k with the common offset taken out. Every code is checked against k - 1 and k, and a wrong one is counted in wrong_codes, because a slow decision can leave the residue right and the code wrong (design review DR10). gigcap/benches/carries.py is the post script. tests/test_carries_bench.py feeds it the waveforms of a SAR loop on known weights: ideal weights give no DNL, bit 9 at 512 plus or minus 0.25 LSB gives exactly that DNL on code 511 in either sense, a light bit 5 moves code 31 alone, 0.71 LSB lands past the limit either way, and a wrong code, EOC low, inputs out of order and missing or garbled files are caught. gigcap/benches/wakeup.py reads the wakeup bench's first run in the same way and is tested on synthetic waveforms.

Runs at tt on the work tree of commit 8b69887 with uncommitted work, by ``signoff sim`` with a scratch configuration that holds these benches and the cells of signoff/sar10.toml, one ngspice job each, two at a time on the shared machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Netlist
     - Time
     - Figures
   * - range
     - schematic
     - 13 min 53 s
     - code_full 1023, code_zero 0; node_max_v 3.411 V and node_min_v -0.183 V in the second run (the first run's extremes were lost to a deck error that is fixed since, not run again)
   * - range
     - extraction
     - over 30 min
     - none, stopped by signoff's time-out of 30 min
   * - carries
     - schematic
     - 15 min 30 s
     - t512 511.38, t256 255.69, t32 31.955 LSB; dnl_min -1.186 LSB (codes 31, 255 and 511), dnl_max 0.034 LSB, wrong_codes 3
   * - carries
     - extraction
     - over 30 min
     - none, stopped by signoff's time-out of 30 min
   * - supply
     - schematic
     - 2 min 59 s
     - iavg_ua 0.431 (VDDA 0.430, VDDD 0.0012), q_conv_pc 533.2, idle_cycles_na 4.99, idle_op_na 2.82
   * - supply
     - extraction
     - 21 min 20 s
     - iavg_ua 0.446 (VDDA 0.443, VDDD 0.0034), q_conv_pc 535.6, idle_cycles_na 17.9, idle_op_na 4.79
   * - powerdown
     - schematic
     - 35 s
     - ipd_na 48.6 (VDDA 2.70, VDDD 45.9)
   * - powerdown
     - extraction
     - 4 min 41 s, with the extraction of the kit's cells
     - ipd_na 49.0 (VDDA 4.58, VDDD 44.4)
   * - wakeup
     - schematic
     - over 30 min
     - none, stopped by signoff's time-out of 30 min

The carries on the schematic miss codes at every 32-code carry because the schematic array has no C_par,LSB, while the bridge is drawn for the extracted 506 fF: without it the LSB side weighs about 2.5 % more than one MSB unit, which the residues show as a shift that grows with each LSB-side trial (0.29 LSB after bit 4 to 1.14 LSB after bit 0). Only the extraction can judge the carries, and it did not finish. None of range, carries, supply and wakeup fits the budget of 3 min a bench at tt, let alone at the slowest corner, so only powerdown is in signoff/sar10.toml. The range run on the schematic stays within VSS - 0.3 V and VDDA + 0.3 V in its second run.

The supply figure leaves out the logic's own current, since the XSPICE gates draw none. The powerdown bench puts the logic's leakage at about 45 nA at tt (44 nA in Liberty), so iavg_ua is low by at least that, and by about 1 uA at ff_bcs_hot, where the sizing predicts 1.14 uA for the logic. The sizing predicts 0.476 uA for the comparator and 0.133 uA for the array at tt (predictions.average_current), 0.609 uA together, so the schematic run lies 29 % below it. The comparator alone at the 21.9 uA of the sizing's model for 27.2 us would draw 596 pC a conversion, more than the 533 pC that the run gives for the whole converter. The idle cycles' mean (5.0 nA on the schematic, 17.9 nA on the extraction) against the operating point in idle (2.8 nA and 4.8 nA) shows that eight cycles do not settle the supply current after a conversion. The bench counts the idle cycles' mean for the whole period, which adds about 13 nA to iavg_ua on the extraction, on the safe side.

The power-down current of 49 nA at tt is mostly the logic's leakage from VDDD, as the plan expects until the logic's rail is switched off in PD, so the stretch row stays unmet. The powerdown bench was in signoff/sar10.toml for the CI run on commit c8a16be, where the operating point of the whole converter at transistor level took 7 to 8 min at ff_bcs_hot and sf_wcs_hot and ran again in the clean copy of the faults check, which put the sign-off past its budget for a row that gates nothing. The bench is therefore run with ``signoff sim`` only.

Views
-----

Besides its netlist and layout, the converter has an xschem symbol (views/sar10.sym) and a behavioural model in SystemVerilog (views/sar10.v). ``make views`` writes both into build/views, the symbol from the pin table in gigcap/views/pins.py and the model from the same table and the sizing file. views/ holds the committed copies, and signoff's rebuilt check compares them with the built ones. The top netlist generator gigcap/generators/sar10.py keeps its own port list, so tests/test_views.py checks that the subcircuit line of build/netlists/sar10.spice names the ports of the pin table in the same order.

Symbol
~~~~~~

The inputs are placed on the left, D9 to D0 and EOC on the right, VDDA and VDDD above and VSS below. D is drawn as ten single pins, as in the subcircuit. The symbol is of type primitive, so a netlist holds the single line ``x1 VIN CLK START PD D9 ... D0 EOC VDDA VDDD VSS sar10`` and build/netlists/sar10.spice must be included beside it.

``make views`` loads the symbol in xschem 3.4.7 in batch mode. A schematic with one instance and a lab_pin of each pin's name placed on that pin is netlisted with ``xschem -x -q -r -n -s -o build/views/check --command 'puts "PINMAP [xschem instance_nodemap x1]"' build/views/check/symbol_check.sch``. The step fails unless the pins that xschem reads, the net on each pin and the instance line of the netlist all follow the pin table. Tests run the same check on the generated symbol, on one with two pin names swapped and on one with a pin moved off its place, and the last two fail as they should.

Behavioural model
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Behaviour
   * - VIN
     - input real
     - held at the falling edge of track, in volts
   * - CLK, START, PD
     - input logic
     - as at the converter's pins
   * - D9 to D0, EOC
     - output logic
     - from the SAR logic, X while VDDD is outside 1.08 V to 1.32 V or VDDA is not above VSS
   * - VDDA, VDDD, VSS
     - input real
     - supplies in volts

The model instantiates rtl/sarlogic.sv with N_AZ from the sizing (4), so the sequence, the START edge detection, PD and EOC are those of the RTL itself. An ideal comparator keeps the trial bit while 1024 (VIN - VSS) at the end of tracking is at least the plate code times (VDDA - VSS), which gives the code floor(1024 (VIN - VSS) / (VDDA - VSS)) limited to 0 to 1023. A message is printed once if CLK runs faster than the sized 625 kHz while PD is low. The model is compiled with ``iverilog -g2012 views/sar10.v rtl/sarlogic.sv`` and the kit's sg13g2_stdcell.v and sg13g2_udp.v given with -l, for the clock gate sg13g2_lgcp_1. Verilog-AMS is not available, so VIN and the supplies are SystemVerilog real ports, which Icarus Verilog 13.0 and Verilator 5.046 both accept. Verilator builds the model with the same files given with -v (``--binary --timing``), and its two states show X as 0.

tb/sar10_tb.sv drives the model at the sized clock. ``make views`` and tests/test_views.py run it in Icarus Verilog, and it ends with BENCH PASS after 1041 conversions in about 0.3 s. It checks the following:

- the code at eleven hand-picked inputs (0, -0.05, 0.0032, 0.0033, 1.0, 1.6499, 1.65, 2.0, 3.296, 3.3 and 3.5 V, codes 0, 0, 0, 1, 310, 511, 512, 620, 1022, 1023 and 1023), at the middle of every step from code 0 to 1023, and at two inputs with VDDA at 3.0 V
- the cycles that the sequencer spends out of idle in one conversion, 17, which the test compares with predictions.conversion_cycles of the sizing
- PD raised with CLK stopped after a conversion, which clears EOC within 1 ns and leaves D as it was
- PD raised with CLK stopped in the bit 4 trial, which turns comp_en off and closes both node switches at once, after which no EOC comes without a new START edge and the next conversion gives the right code
- START held high through the release of PD, which starts exactly one conversion (code 930 at 3.0 V)
- X on EOC while VDDD is at 1.0 V (skipped under Verilator)

The same bench passes under Verilator 5.046. The tests also show that the bench fails when the comparator of the model is one LSB off, and when the PD release flip-flops of the RTL lose their asynchronous reset, and that N_AZ = 2 gives 15 cycles.

Datasheet
~~~~~~~~~

``make datasheet`` (gigcap/datasheet.py) writes doc/datasheet.rst from build/signoff/sar10/report.json, the spec/table.md and spec/values.csv that signoff leaves beside it, the rows of signoff/sar10.toml and its limits, and the sizing file. Each row's state is taken from the report: met, unmet, or not measured with signoff's reason where the row has no figure, and a row that is not in the report is not measured. Min and max are taken over the corners or samples in values.csv, and typ is the figure at tt or the mean over the samples. The step fails on a report, table or values file that it cannot read, on a row that the report calls met without a figure, and on a row whose state differs between the report and table.md. The last section names the command, the commit and the report's time. No whole sign-off report of sar10 exists on the work tree yet, so doc/datasheet.rst is not written yet. The generator is tested on the case in tests/cases/datasheet, a report, table and values file in the form that signoff 1.6c left after a scratch run of the transfer bench at three corners.

Row layouts
-----------

The comparator, the bottom-plate switches and the level shifters are drawn by one engine, gigcap/layout/rows.py, from a description of the cell: its stages from left to right, each a list of PMOS and a list of NMOS, its capacitors, and the edge by which each port leaves. Each stage places its PMOS in one ntap ring, whose tie and n-well take the bulk net of those PMOS (VDDA or VDDD), and its NMOS in a ptap ring at VSS. The PMOS row lies above the NMOS row, with a channel of Metal3 tracks between them that are assigned first fit. PMOS terminals reach their tracks on Metal2 and NMOS terminals on Metal4. A supply that is not the tie of the ring it meets, such as VSS on the gates of a PMOS, is brought in on a track from a ring tied to it.

The engine reads every size and connection from the netlist. It refuses a netlist that lacks a device of the description, holds a device that the description does not place, or has a device of the wrong kind, a bulk that does not match its ring, an m= or a length under 0.44 um (below which the gate and strip columns lose their metal space).

Stages of one well stand 2 um apart, because the nBuLay of ntap1 reaches 0.24 um past the ring and needs 1.5 um within a net (NBL.b). Stages of different wells stand 4 um apart (NBL.c). The wells of two supplies must not interleave, because both straps run on Metal2 along the top row.

A capacitor between two signal nets stands in a MIM column between two stages, as cc does in the comparator. A capacitor with its bottom plate on a supply is drawn over the rows of a stage, where it costs no width. Its Metal5 bottom plate reaches the Metal2 strap of that supply through via stacks, and its top plate reaches the track of its net through a Metal5 island right of the plate and a TopMetal1 band. Where the band leaves the MIM it keeps 0.6 um from the MIM's corners (MIM.e), and a MIM too short for that, or a top plate narrower than 1.64 um (TM1.a), is covered whole. Pins at the top and bottom edges run on Metal4 from their track to the edge, in columns at least 0.6 um from every NMOS riser, and a stage widens where it has no such column free.

Split array equations
---------------------

The MSB node voltage in every bit trial follows equations (1) to (4) of "A 10 bit very low-power CMOS SAR-ADC for capacitive micro-mechanical pressure measurement in implants" (Section 2), with C_par,MSB from the MSB node to ground and C_par,LSB from the LSB node to ground. gigcap/equations.py derives them with sympy from the charge on both nodes, at sampling (plates at VIN, MSB node at Vm) and in a trial (both nodes floating), and evaluates them with numpy. The derivation keeps the charge of the LSB node at its release, which the paper takes as zero. A test compares the derived expressions with the paper's printed ones at zero release charge.

The bridge makes the 32 units of the LSB side, the termination among them, weigh one MSB unit:

    Cs = (32 Cu + C_par,LSB) / 31

Any capacitance that couples the MSB wiring to the LSB wiring directly lies in parallel with Cs, so the bridge drawn in the layout must be Cs less that coupling as the extraction gives it. With that bridge the input-referred weights are binary whatever C_par,MSB is, because C_par,MSB only scales the swing of the MSB node (by dV_MSB / dV_in, -0.954 for a 300 fF unit with 0.45 pF and 0.48 pF of parasitics). The transition levels do not depend on Vm or on the release charge.

The LSB node is released at VSS while the plates are at VSS and the MSB node is held at VDDA, so it keeps -Cs VDDA. Through tracking and the trials it therefore sits Cs VDDA / (C_LSB + Cs + C_par,LSB), which is VDDA / 32 or about 103 mV, below equation (1). The same charge enters equation (3) and equation (4) with opposite signs and cancels in the MSB node voltage (design review DR9). tests/cases/release_charge.toml keeps that case.

``make check-equations`` runs an ngspice transient of the split array at tt and compares the MSB node with the equations. The array in the deck is drawn from cap_cmim units of 14 x 14 um (296.24 fF in the deck's AC measurement) and a bridge of 14 x 16.19 um (342.49 fF), with C_par,MSB of 1.102 pF and C_par,LSB of 1.138 pF as plain capacitors (12 % of each side). Switches are ideal (100 ohm closed, 1e14 ohm open, break before make) and the auto-zero is a switch to a 1.65 V source. The deck runs the converter's reset sequence with the clock and N_az of design/sar10.sizing.json (625 kHz and 4 since the search of ``make size``, 500 kHz and 2 in the run below). The LSB node is released at the falling edge of the reset cycle and the plates go to VIN at the rising edge of the track cycle. The MSB node leaves VDDA for Vm at the following falling edge, the short opens at the last falling edge of the auto-zero, and half a period later the plates leave VIN for the bit 9 trial. Each later code is set at a rising edge, one per period, and the MSB node is read 0.9 periods after it. The equations take the capacitances that the deck's AC run measures.

The run of ``make check-equations`` in CI on commit 7f7ae0d gave these differences, ngspice less the equations, over codes 512, 511, 256, 255, 1 and 1023 at the end of each trial:

.. list-table::
   :header-rows: 1

   * - VIN (V)
     - Largest difference on the MSB node (mV)
     - LSB node at sampling against equation (1) with the release charge (mV)
     - LSB node at sampling against equation (1) without the release charge (mV)
   * - 0.05
     - +0.0007 (code 256)
     - -0.0000
     - -103.12
   * - 1.65
     - +0.0004 (code 511)
     - +0.0002
     - -103.12
   * - 3.25
     - +0.0005 (code 1023)
     - +0.0006
     - -103.12

The limit of the check is 0.5 mV. The planted fault cpar_lsb_sign flips the sign of C_par,LSB in the LSB node's charge. In the sign-off run of that CI job its copy of the check moves the equations by up to 723 mV on the LSB node and 24.3 mV on the MSB node, and the check fails.
