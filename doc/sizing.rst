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
