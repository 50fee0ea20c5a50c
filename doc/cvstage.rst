C/V stage
=========

The C/V stage converts the four capacitors of a MEMS pressure sensor into a differential voltage, following Eq. (1) of "On the Design of a Rad-Hard Signal Conditioning ASIC for Pressure Modules" (Section II B):

    dVout = (CSu - CRu + CSd - CRd) / CF * VDD / 2

It is a fully differential switched-capacitor charge amplifier. The sensor's common plate is held at VDD while both feedback capacitors CF are shorted by their reset switches, and it falls to VDD / 2 once the switches have opened. CSu and CSd sit on input 1, CRu and CRd on input 2, so the charge that reaches the two CF is the difference of Eq. (1). A binary trim array of cap_cmim units sits beside each of the four sensor capacitors. A unit switched to the common plate adds to its sensor capacitor, and the arrays beside CRu and CRd remove a positive offset, those beside CSu and CSd a negative one. gigcap/cvstage.py sizes the stage and gigcap/benches/cvstage.py simulates it at tt.

Sizing
------

The sensor figures come from Table 1 of the rad-hard ASIC paper. The offset spread, the headroom and the residual offset are assumptions of this sizing, because neither paper gives them.

.. list-table::
   :header-rows: 1

   * - Input
     - Value
     - Source
   * - Base capacitance C0 of each sensor capacitor
     - 20 pF typical, 100 pF largest
     - rad-hard ASIC, Table 1
   * - Full-scale CSu - CRu + CSd - CRd
     - 2.8 pF
     - rad-hard ASIC, Table 1 (± 2.8 pF)
   * - Offset at rest, either sign
     - up to 1.0 pF
     - assumed
   * - Residual offset after trim
     - at most 0.5 % of full scale
     - assumed
   * - Headroom of each output to either rail
     - 0.4 V
     - assumed
   * - Amplifier input and wiring, each input
     - 1.0 pF
     - assumed
   * - Supply
     - 3.3 V
     - sg13_hv devices

The peak differential swing is 2 (VDD / 2 - 0.4 V) = 2.5 V. The trim unit is the largest square cap_cmim at or below twice the residual offset (28 fF, so a side of 4.265 um and 27.97 fF from the kit's area and perimeter capacitance), because trimming leaves at most half a unit. CF must carry the full scale plus half a unit inside the swing. It is built from whole trim units so that the gain follows a ratio of like capacitors. Each trim array needs n bits with 2 (2^n - 1) units covering the offset, since the two arrays of one sign step together.

.. list-table::
   :header-rows: 1

   * - Result
     - C0 = 20 pF
     - C0 = 100 pF
   * - CF
     - 67 units, 1.874 pF
     - 67 units, 1.874 pF
   * - Full-scale output
     - 2.466 V
     - 2.466 V
   * - Trim arrays
     - 4 x 5 bits, 1.734 pF a sign
     - 4 x 5 bits, 1.734 pF a sign
   * - Compensation, each input
     - 30 x 29.76 um, 40.00 pF
     - 148 x 29.96 um, 199.98 pF
   * - Capacitance of each input
     - 82.7 pF
     - 402.7 pF
   * - Reset kT/C, differential output
     - 442 uV rms (502 aF at the input, 74.9 dB below full scale)
     - 975 uV rms (1107 aF, 68.1 dB)
   * - dVout / Eq. (1) at full scale
     - 0.9837
     - 0.9965
   * - dVout / Eq. (1) without compensation
     - 0.100
     - 0.022

Common mode
-----------

The common-plate step puts C0 VDD (66 pC at 20 pF) on each input as common-mode charge, next to a difference of at most 4.6 pC. An amplifier that holds its output common mode lets both inputs follow the common plate, by 1.48 V at 20 pF, and then only 2 (C_rest + CF) / (C_sense + 2 C_rest + 2 CF) of the difference reaches CF, where C_sense is the sum of the four sensor capacitors and C_rest the rest of one input. That is 10 % of Eq. (1) at 20 pF and 2.2 % at 100 pF. The stage therefore needs a compensation capacitor of 2 C0 on each input, driven from VDD / 2 to VDD as the common plate falls, so that the charge at rest cancels. Compensation sized for one C0 serves only that sensor, and a product that takes 20 to 100 pF needs a programmable compensation array or an input common-mode loop, neither of which is sized here.

The charge that the compensation leaves, the sum of the four sensor capacitors less 4 C0, still moves the inputs. At full scale with both sense capacitors 1.4 pF above C0, dVout falls 1.6 % short of Eq. (1) at 20 pF, and with the sense capacitors below C0 it overshoots by about as much, so the error is a second-order term of the signal. Where the two inputs also differ in capacitance, for example with a trimmed offset, that charge turns into a differential error as well. cvstage.step gives both effects in closed form for an ideal amplifier. An input common-mode loop would remove them.

Noise
-----

When the reset switches open, each input keeps a charge with the variance kT C_node. That charge reaches CF, so the differential output carries sqrt(2 kT C_node) / CF, and referred to the input it is sqrt(2 kT C_node) / (VDD / 2) of capacitance, whatever CF. The compensation doubles C_node and costs 3 dB. A stage that reads dVout as the difference of the outputs before and after the common-plate step, as the bench does, cancels this term. The amplifier's own noise, amplified by the noise gain of about 45, is not modelled yet.

Bench
-----

The bench places the sensors as ideal capacitors (they are off chip) and an ideal fully differential amplifier as a stand-in, with a differential gain of 1e5 and its output common mode held at VDD / 2. CF, the trim arrays and the compensation are cap_cmim units from the sizing, and the reset switches are sg13_hv_nmos (w = 2 um, l = 0.45 um). The common plate and the compensation drive are ideal sources with 100 ns edges, and each trim code is wired in the netlist. dVout is the differential output 0.1 us before the common-plate step subtracted from that 0.1 us before the end, 10 us later. Every case must lie within 0.2 % of full scale (4.9 mV) of cvstage.step. The finite gain accounts for 0.045 % of that.

.. list-table::
   :header-rows: 1

   * - Case (C0 = 20 pF)
     - Bench
     - Eq. (1)
     - cvstage.step
     - Input step, bench and hand
   * - CSu, CSd at C0 + 1.4 pF
     - 2423.77 mV
     - 2465.53 mV
     - 2424.85 mV
     - -27.2 mV
   * - CRu, CRd at C0 + 1.4 pF
     - -2423.73 mV
     - -2465.53 mV
     - -2424.85 mV
     - -27.2 mV
   * - CSu at C0 + 0.6 pF, trims 11 and 10 beside CRu and CRd
     - 7.43 mV
     - 11.16 mV
     - 7.41 mV
     - -11.7 mV
   * - First case without compensation
     - 197.65 mV
     - 2465.53 mV
     - 197.64 mV
     - -1517.7 mV

These figures are from ``make cvstage`` on the work tree over commit 8b69887. tests/test_cvstage_bench.py runs the first case and the same case with CF halved, which must miss.

What is built
-------------

The sizing and the bench are built. The amplifier, the switches of the trim arrays, the drivers of the common plate and of the compensation, an input common-mode loop, a layout and runs at corners other than tt are not. The stage's differential output is not yet connected to ``sar10``, whose input is single-ended.

Running
-------

``make cvstage`` runs ``python -m gigcap.cvstage --out build/cvstage/stage.json``, which prints the sizing for both values of C0 and writes it, and then ``python -m gigcap.benches.cvstage --out build/cvstage/bench``, which runs the four cases one after the other and writes bench.json. The bench exits non-zero when a case lies outside its tolerance, with every row still in bench.json, and when ngspice fails, and then it writes no bench.json.
