.. written by gigcap/datasheet.py (make datasheet) from the sign-off report, do not edit

sar10 datasheet
===============

sar10 is a 10-bit charge-redistribution SAR converter on the 3.3 V devices of IHP SG13G2. The input is sampled on the bottom plates of a split capacitor array with a bridge capacitor, and an auto-zeroed comparator of three inverters compares the array's MSB node with its stored trip point. VDDA is the reference, so the result is ratiometric to the analog supply. The logic runs at VDDD and reaches the array through level shifters.

A rising edge of START begins a conversion of 17 clock cycles (4 of them auto-zero), which is 27.2 us at the sized clock of 625 kHz. EOC is asserted when D is valid, and D is held until the next conversion. PD acts without the clock: it turns the comparator off and clears EOC at once, while D is held. A START that is already high when PD is released starts exactly one conversion.

The unit capacitor is 20.2 um by 20.2 um (615 fF at tt). The sizing predicts an average current of 0.63 uA at tt and 0.8 kS/s, and a first valid code 32 us after PD is released. These two are predictions, not measurements.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 60

   * - Pin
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
     - conversion clock, low time 45 % to 55 % of the period
   * - START
     - input
     - VDDD
     - a rising edge starts a conversion, and a level that is already high when PD is released starts exactly one
   * - PD
     - input
     - VDDD
     - power-down, active high, must be high while the supplies come up
   * - D[9:0]
     - output
     - VDDD
     - result, held until the next conversion
   * - EOC
     - output
     - VDDD
     - asserted when D is valid
   * - VDDA
     - supply
     - 3.3 V
     - analog supply and reference
   * - VDDD
     - supply
     - 1.2 V (1.08 V to 1.32 V)
     - logic supply, must come up with VDDA
   * - VSS
     - ground
     - 0 V
     - common ground

Specification
-------------

Every row must hold at each corner below on the extracted netlists, and a row with samples at each mismatch sample. Min and max are taken over the corners or samples of the row. Typ is the figure at tt, or the mean over the samples.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 14 8 8

   * - Corner
     - MOS
     - cap_cmim
     - Temperature
     - VDDA
     - VDDD
   * - tt
     - tt
     - typ
     - 27 C
     - 3.3 V
     - 1.2 V
   * - ss_wcs_cold
     - ss
     - wcs
     - -40 C
     - 3.3 V
     - 1.08 V
   * - ff_bcs_hot
     - ff
     - bcs
     - 85 C
     - 3.3 V
     - 1.32 V
   * - sf_wcs_hot
     - sf
     - wcs
     - 85 C
     - 3.3 V
     - 1.2 V
   * - fs_bcs_cold
     - fs
     - bcs
     - -40 C
     - 3.3 V
     - 1.2 V

36 of the 43 binding rows are met, 0 unmet and 7 not measured. A row that is not measured has no figure, and its state gives the reason.

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 6 12 16

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Where
     - State
   * - DNL, largest over all codes
     - -0.7 to 0.7
     - 0.008487
     - 0.01753
     - 0.1399
     - LSB
     - 5 corners
     - met
   * - DNL, smallest over all codes
     - -0.7 to 0.7
     - -0.1749
     - -0.09953
     - -0.06813
     - LSB
     - 5 corners
     - met
   * - INL, largest over all codes
     - -1 to 1
     - 0.07164
     - 0.07164
     - 0.1639
     - LSB
     - 5 corners
     - met
   * - INL, smallest over all codes
     - -1 to 1
     - -0.1691
     - -0.07368
     - -0.03981
     - LSB
     - 5 corners
     - met
   * - SNDR, 1024-point coherent FFT near 80 Hz at 0.8 kS/s
     - at least 54
     - 61.61
     - 61.79
     - 61.95
     - dB
     - 5 corners
     - met
   * - DNL at the major carries, transistor level
     - -0.7 to 0.7
     - 
     - 
     - 
     - LSB
     - 
     - not measured, the carries bench is not in the sign-off run
   * - DNL at the major carries, transistor level
     - -0.7 to 0.7
     - 
     - 
     - 
     - LSB
     - 
     - not measured, the carries bench is not in the sign-off run
   * - comparator input noise, rms
     - at most 300
     - 22.16
     - 26.14
     - 29.54
     - uV
     - 5 corners
     - met
   * - average supply current at 0.8 kS/s
     - at most 3
     - 
     - 
     - 
     - uA
     - 
     - not measured, the supply bench is not in the sign-off run
   * - first valid code after power-down is released
     - at most 50
     - 
     - 
     - 
     - us
     - 
     - not measured, the wakeup bench is not in the sign-off run
   * - EOC with a wrong code after power-down is released
     - at most 0
     - 
     - 
     - 
     - count
     - 
     - not measured, the wakeup bench is not in the sign-off run
   * - highest MSB or LSB node voltage in a conversion
     - at most 3.6
     - 
     - 
     - 
     - V
     - 
     - not measured, the range bench is not in the sign-off run
   * - lowest MSB or LSB node voltage in a conversion
     - at least -0.3
     - 
     - 
     - 
     - V
     - 
     - not measured, the range bench is not in the sign-off run
   * - DNL, largest over all codes, mismatch
     - -0.7 to 0.7
     - 0.003707
     - 0.04715
     - 0.172
     - LSB
     - 40 samples at tt
     - met
   * - DNL, smallest over all codes, mismatch
     - -0.7 to 0.7
     - -0.298
     - -0.1363
     - -0.09975
     - LSB
     - 40 samples at tt
     - met
   * - INL, largest over all codes, mismatch
     - -1 to 1
     - 0.06445
     - 0.1144
     - 0.1891
     - LSB
     - 40 samples at tt
     - met
   * - INL, smallest over all codes, mismatch
     - -1 to 1
     - -0.1923
     - -0.1122
     - -0.05776
     - LSB
     - 40 samples at tt
     - met
   * - SNDR, mismatch
     - at least 54
     - 61.65
     - 61.76
     - 61.82
     - dB
     - 40 samples at tt
     - met
   * - INV1 auto-zero residue after naz cycles from VDDA with the predicted MSB node, half an LSB
     - -1.6 to 1.6
     - -3.295e-06
     - -3.295e-06
     - 0.0003738
     - mV
     - 5 corners
     - met
   * - INV2 auto-zero residue after naz cycles
     - -1.6 to 1.6
     - -0.0002993
     - -9.739e-05
     - 0.0004017
     - mV
     - 5 corners
     - met
   * - overshoot of the INV1 auto-zero loop after a charge kick, none when overdamped, 0.1 % for numerical noise
     - 0 to 0.1
     - 0
     - 0
     - 2.864e-05
     - %
     - 5 corners
     - met
   * - overshoot of the INV2 auto-zero loop after a charge kick, none when overdamped, 0.1 % for numerical noise
     - 0 to 0.1
     - 0.0004094
     - 0.001102
     - 0.002996
     - %
     - 5 corners
     - met
   * - decision at +0.5 LSB after -32 LSB, within a quarter period of the 625 kHz clock
     - 0 to 400
     - 263.6
     - 308.3
     - 345.9
     - ns
     - 5 corners
     - met
   * - decision at -0.5 LSB after +32 LSB, within a quarter period of the 625 kHz clock
     - 0 to 400
     - 283.8
     - 331.2
     - 383
     - ns
     - 5 corners
     - met
   * - decision at 0.45 LSB after the 255.5 LSB residue of the 255 to 256 carry, within the shortest low time of the 625 kHz CLK (720 ns) less 100 ns
     - 0 to 620
     - 282.4
     - 334.6
     - 383.6
     - ns
     - 5 corners
     - met
   * - decisions of the wrong sign in the decision bench
     - at most 0
     - 0
     - 0
     - 0
     - count
     - 5 corners
     - met
   * - widest code 2^k - 1 less 1 LSB from the nominal weights, without mismatch or comparator, within the DNL limit
     - -0.7 to 0.7
     - 0.005727
     - 0.005727
     - 0.04681
     - LSB
     - 5 corners
     - met
   * - narrowest code 2^k - 1 less 1 LSB from the nominal weights, without mismatch or comparator, within the DNL limit
     - -0.7 to 0.7
     - -0.1811
     - -0.08403
     - -0.009668
     - LSB
     - 5 corners
     - met
   * - share of a step of every plate that reaches the MSB node, which the comparator benches take as 0.9 to 1
     - 0.9 to 1
     - 0.9537
     - 0.9581
     - 0.9617
     - ratio
     - 5 corners
     - met
   * - MSB node at track start with the hold switch, the input switches and the array, VIN 3.298 V, at most VDDA + 0.2 V
     - at most 3.5
     - 3.389
     - 3.403
     - 3.431
     - V
     - 5 corners
     - met
   * - largest distance of a bottom plate from VIN when the hold opens after the shortest high time of CLK
     - at most 0.1
     - 0.001168
     - 0.006598
     - 0.07327
     - LSB
     - 5 corners
     - met
   * - LSB node when the drivers pull every plate to VSS at the end with the LSB reset closed, at least VSS - 0.2 V
     - at least -0.2
     - -0.1159
     - -0.1107
     - -0.1043
     - V
     - 5 corners
     - met
   * - bit 9's plate within 0.1 LSB of VDDA after track falls, inside the 100 ns that decide_carry leaves of the low time
     - at most 100
     - 41.4
     - 50.97
     - 61.71
     - ns
     - 5 corners
     - met
   * - a rejected bit 9's plate within 0.1 LSB of VSS before the next trial bit rises, the shortest high time of CLK
     - at most 720
     - 192
     - 265.9
     - 347
     - ns
     - 5 corners
     - met
   * - MSB node over the first bit-trial edge at VIN 3.298 V, within the node_min row (design review DR23 and DR28)
     - at least -0.3
     - -0.1414
     - -0.1097
     - -0.07138
     - V
     - 5 corners
     - met
   * - MSB node minimum over the first bit-trial edge below its settled trial level
     - at most 0.1
     - 4e-07
     - 1.3e-06
     - 3.315e-05
     - V
     - 5 corners
     - met
   * - slowest level shifter from a rising input at VDDD to its output at VDDA; with the plate's own settling it must fit the 100 ns of trial_rise
     - at most 20
     - 8.643
     - 11.1
     - 13.45
     - ns
     - 5 corners
     - met
   * - slowest level shifter from a falling input at VDDD to its output at VDDA; a falling line starts a plate fall or a release, which have the high time of CLK
     - at most 100
     - 14.72
     - 16.62
     - 25.95
     - ns
     - 5 corners
     - met
   * - static current of every level shifter with every input low, VDDA and VDDD together
     - at most 1
     - 0.0002147
     - 0.002542
     - 0.367
     - nA
     - 5 corners
     - met
   * - static current of every level shifter with every input high, VDDA and VDDD together
     - at most 1
     - 0.0002132
     - 0.003222
     - 0.5569
     - nA
     - 5 corners
     - met
   * - comp_en, msb_hold and lsb_reset outputs out of the safe state after VDDA comes up without VDDD
     - at most 0
     - 0
     - 0
     - 0
     - count
     - 5 corners
     - met
   * - comp_en, msb_hold and lsb_reset outputs out of the safe state after VDDD is removed with VDDA kept
     - at most 0
     - 0
     - 0
     - 0
     - count
     - 5 corners
     - met
   * - track and plate outputs that lost their state when VDDD was removed with VDDA kept
     - at most 0
     - 0
     - 0
     - 0
     - count
     - 5 corners
     - met

Stretch rows
------------

These rows are goals beyond the specification and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 6 12 16

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Where
     - State
   * - supply current in power-down at 27 C
     - at most 20
     - 
     - 
     - 
     - nA
     - 
     - not measured, the powerdown bench is not in the sign-off run
   * - gain error
     - -0.13 to 0.13
     - -0.0009899
     - -0.0003817
     - 0.0003556
     - %
     - 5 corners
     - met
   * - area of the converter
     - at most 150000
     - 2.522e+05
     - 
     - 2.522e+05
     - um2
     - 1 corner
     - unmet

Sign-off run
------------

The figures are those of ``signoff run signoff/sar10.toml`` on commit 9ae1610 in a fresh clone by .ci/run, whose report (build/signoff/sar10/report.json) was written at 2026-12-25 22:29 UTC by signoff 1.6c with the verdict OPEN.
