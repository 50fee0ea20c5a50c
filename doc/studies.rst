Budget studies
==============

Two budget curves give the SNDR of ``sar10`` against the mismatch of its unit capacitors and against the noise of its comparator. They are the counterparts of Fig. 2 and Fig. 3 in Section 2 of "A 10 bit very low-power CMOS SAR-ADC for capacitive micro-mechanical pressure measurement in implants", and come from the behavioural model of the converter, not from a circuit simulation.

Behavioural model
-----------------

The model (gigcap/model.py) converts from the input-referred weights of bits 9 to 0 that the array equations give (``equations.weights``). Bit 9 is tried first. A trial adds the bit's weight to the sum of the bits already kept, and the bit is kept when the input exceeds the trial level plus the comparator offset, the bit's threshold shift and a comparator noise draw. A positive shift raises the transitions that its bit decides, which is how the decision band of bit 9 and of bits 8 to 0 (design review DR22) enters the loop. Noise is referred to the input. The sampled input carries one kT/C draw per conversion and every decision carries its own comparator draw. Every draw comes from a generator with a fixed seed, so a run repeats exactly.

The transition level T(k) is the lowest input that gives a code of at least k. The model finds T(1) to T(1023) exactly from the decision tree of the noise-free loop, so missing codes (DNL of -1) and wide codes from non-binary weights come out without a sweep. DNL and INL are in LSB of the average step (T(1023) - T(1)) / 1022, and INL is taken against the endpoint line through T(1) and T(1023).

The dynamic figures come from a coherent record of 1024 conversions at 0.8 kS/s with 103 cycles of a sine (about 80.47 Hz). The amplitude is VDDA / 2 - LSB / 2 (511.5 LSB), and the centre is a quarter LSB above VDDA / 2, so the tone spans 0.75 to 1023.75 LSB and no code clips. The spectrum is taken with a rectangular window. SNDR sets the signal bin against every other bin except DC, SFDR against the largest of them, and ENOB is (SNDR - 1.76) / 6.02.

The quarter LSB keeps the centre off a transition and off a code centre. A record of 1024 phases is not random: with the centre on transition 512, its samples quantise in symmetric pairs with an error power of 0.077 LSB², and an ideal converter reads 62.32 dB; with the centre on a code centre it reads 61.63 dB. With the quarter LSB, ideal weights and no noise give 62.08 dB, against 61.96 dB for an error power of LSB²/12. The tone of the first version of the model was centred on transition 512, and the hand check of that record stays in tests/test_model.py as an expected failure.

Array
-----

Both studies use the ``sar10`` array at VDDA = 3.3 V, which is also the reference, so the LSB is 3.22 mV. The unit is the 300 fF of the plan's first estimate, and the parasitics are those of the array transient in the notes of the design-review document, until the extracted array replaces them.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Unit capacitor Cu
     - 300 fF
   * - C_par,MSB
     - 0.45 pF
   * - C_par,LSB
     - 0.48 pF
   * - Bridge Cs
     - (32 Cu + C_par,LSB) / 31, 325.2 fF
   * - dV_MSB / dV_in (``equations.attenuation``)
     - -0.954

Unit mismatch
-------------

Every unit of the array is drawn on its own, with a normal relative deviation: the 31 units of the MSB array, the 31 units of the LSB array and the termination unit. Each bit capacitor is the sum of its drawn units. The bridge and both parasitics stay nominal. The relative sigma of a unit runs from 0 to 1 % in steps of 0.1 %, with 100 draws at every step. Draw d takes its deviations from seed d (0 to 99) and scales the same normal samples at every sigma, so the curve is smooth in sigma. The plot gives the mean SNDR of the 100 draws in dB, with the 5th and 95th percentiles as a band. There is no noise in this study.

.. image:: figures/sndr_mismatch.png

The mean SNDR falls by 3 dB at a unit sigma of 0.519 %. The MSB array sets that figure, because each of its units weighs 32 LSB. Runs outside the study with only the MSB units drawn gave the same curve to within 0.011 dB, and with only the LSB array and the termination drawn the SNDR fell by 0.03 dB at 1 %. Three further sets of 100 seeds (100 to 199, 200 to 299 and 300 to 399) put the 3 dB point at 0.522 %, 0.515 % and 0.499 %.

A hand estimate follows from the MSB units alone. A code with MSB bits b_i of n_i units, m units kept in all, is off by 32 sum(b_i S_i) - m S LSB, where S_i is the sum of the relative deviations of the units of bit i (variance n_i sigma²) and S the sum over all of them, because every weight is referred to the whole sampled array. Averaged over the codes of the tone, that error power is 3769 sigma² LSB², and it equals the record's quantisation error of 0.082 LSB² at a sigma of 0.467 %. The study's 0.519 % lies 11 % above it, because the FFT removes the best-fit gain and offset rather than the endpoint line and the mean of SNDR in dB is taken over the draws. tests/test_budget.py holds the two within 20 %.

Comparator noise
----------------

The comparator noise is set as an rms voltage at the comparator input, which is the MSB node, from 0 to 1 mV in steps of 50 uV. It is referred to the input through the attenuation of the nominal array (divided by 0.954), and the weights are ideal. The SNDR at each step comes from the noise and distortion power averaged over seeds 0 to 15.

.. image:: figures/sndr_noise.png

The SNDR falls by 3 dB at 869 uV rms on the MSB node, which is 911 uV or 0.283 LSB at the input. With 64 seeds instead of 16 the point moved to 868 uV. The hand value is the noise whose power equals the 0.082 LSB² of quantisation error in the record, 881 uV on the MSB node, and tests/test_budget.py holds the study within 5 % of it.

Noise drawn at each decision costs less than the same noise at the input once it approaches an LSB, because a wrong decision only moves the code to a threshold on the path of that conversion. At 0.5 LSB rms, over 8 seeds, the model gives 56.31 dB with comparator noise against 55.98 dB with the same noise at the input and 55.94 dB from 10 log10(P_signal / (LSB²/12 + sigma²)). The hand check of comparator noise at 0.5 LSB against that formula therefore misses by 0.37 dB and stays in tests/test_model.py as an expected failure. At 0.25 LSB the model gives 59.53 dB against 59.53 dB from the formula, which is the hand check that holds the noise path.

Comparison with the paper
-------------------------

.. list-table::
   :header-rows: 1

   * - Figure at 3 dB loss
     - sar10 model
     - Paper
   * - Unit mismatch (relative sigma)
     - 0.519 %
     - about 0.5 % (Fig. 2)
   * - Comparator noise, referred to the input
     - 911 uV (0.283 LSB)
     - about 600 uV (Fig. 3), 0.246 LSB at 2.5 V
   * - Comparator noise at the MSB node
     - 869 uV
     - not given

The paper's figures serve for comparison only, and nothing in the model or the studies is set to meet them.

The paper's converter runs from 2.5 V, so its LSB is 2.44 mV against 3.22 mV here, and its 600 uV is 0.246 LSB. In LSB the two noise figures differ by about 15 %. A 3 dB loss from input noise alone would come at 0.29 LSB with an error power of LSB²/12, which is 705 uV at 2.5 V, so the paper's reading of about 600 uV lies below that estimate too. The paper describes its model only as a simplified SAR-ADC model, and the cause of the remaining difference cannot be found from its text.

The mismatch figures agree closely. Because the paper gives neither the unit counts of its split array nor its parasitics, that agreement does not show that the two arrays match. Here the parasitics and the bridge enter through the array equations, and they are kept nominal while the units are drawn.

Running the studies
-------------------

The figures are generated files. ``make studies`` runs ``python -m gigcap.studies.budget --out build/studies``, which writes sndr_mismatch.csv, sndr_noise.csv, both plots and summary.json (both 3 dB points and the zero-mismatch and zero-noise SNDR) under build/studies, and then copies the two plots into doc/figures. The figures above are from ``make studies`` in CI on commit 7f7ae0d. The study takes about 5 s. If either curve does not fall by 3 dB inside its range, the study says so, writes no summary.json and exits non-zero.

Sensor capacitor as bit 9
-------------------------

Section 4 of "A 10 bit very low-power CMOS SAR-ADC for capacitive micro-mechanical pressure measurement in implants" places a capacitive pressure sensor in the converter's array as the MSB capacitor and holds the input at the mid voltage, so that the code follows the sensor capacitance. The study in gigcap/studies/mems.py does the same with the ``sar10`` array of the budget studies. The bit 9 capacitor of 16 units is replaced by the sensor capacitance Cx, every other capacitor, the bridge and both parasitics keep their nominal values, and the code of the noise-free loop comes from the array equations (``equations.evaluate``) and ``model.convert``.

With the exact bridge the sampled array weighs Cx + 16 Cu. At an input of v VDDA bit 9 is kept while Cx < 16 v Cu / (1 - v), and the code is then

    D = 512 + floor(32 (16 v - (1 - v) Cx / Cu))

At the mid voltage this is 512 + floor(16 (16 - Cx / Cu)), so the code moves by 16 LSB per unit and falls from 767 at Cx = 0 to 512 at Cx = 16 Cu. A larger sensor fails its own trial and the remaining bits saturate at 511. The sensor therefore reaches only the quarter of the codes from 512 to 767, which is the paper's limit of two bits below the converter's resolution: the sensor moves only bit 9's weight, and the codes above 767 would need a negative capacitance. The parasitic of the MSB node does not move the balance of any trial, because at the balance the node is back at the voltage it was sampled at and the parasitic holds its sampled charge. It changes the attenuation seen by the comparator and not the code.

tests/test_mems.py holds the loop to this formula at 10.3 and 3.7 units, with and without the nominal parasitics. As a second calculation it runs the weights deck of the array benches in ngspice at tt on a stand-in array of 14.14 um cap_cmim units (302 fF) with the sensor and the bridge as ideal capacitors, and the loop on those weights gives the same two codes (603 and 708).

The resolution over a range is log2 of the magnitude of D(end) - D(start), the number of LSB steps that the range spans. The study refuses a range over which the code is not monotonic, over which bit 9 changes, or in which bits 8 to 0 saturate, because the code is then ambiguous.

Full-range case
~~~~~~~~~~~~~~~

A sensor from 0.001 to 15.999 units with no parasitics, at the mid voltage, gives codes 767 to 512, a span of 255 LSB and 7.994 bits. ``make mems`` fails unless this case lies within 0.01 bit of 10 - 2 = 8 bits. One code at the end of the range is worth 0.006 bit.

Design case
~~~~~~~~~~~

The paper uses four sensors in parallel to reach a useful unit capacitance. The design case takes four clamped circular membranes whose centre deflection is linear in pressure and reaches 0.8 of the gap at 1 bar. A membrane with the deflection w0 (1 - r²/a²)² has the capacitance C0 artanh(√s) / √s with s = w0 / gap. These sensor values are assumptions of this study, not data from either paper.

.. list-table::
   :header-rows: 1

   * - Quantity (one sensor)
     - Value
   * - Membrane capacitance C0 at zero deflection
     - 0.6 pF
   * - Fixed capacitance in parallel (anchor and leads)
     - 0.12 pF
   * - Node-side electrode to substrate
     - 0.2 pF
   * - Pressure range
     - 0 to 1 bar
   * - Centre deflection at 1 bar
     - 0.8 of the gap

The four sensors span 2.880 to 4.354 pF (9.60 to 14.51 units of 300 fF), which keeps 1.5 units of margin below the trial level of bit 9. Their substrate capacitance adds 0.8 pF to C_par,MSB (1.25 pF in all), and the attenuation at 0 bar is -0.859. At the mid voltage the code falls from 614 at 0 bar to 535 at 1 bar, 79 LSB or 6.30 bits.

.. image:: figures/mems_transfer.png

The code is linear in the sensor capacitance. The transitions found by bisection lie 1/16 unit apart, and their distance from the end-point line is below 1e-12 LSB. The curvature against pressure is the sensor's own: the code lies up to 18.2 LSB from its end-point line, and that has to be corrected after conversion, as the paper notes.

.. image:: figures/mems_inputs.png

The input was swept from 0.30 to 0.70 VDDA in steps of 0.005 VDDA. For the full-range sensor the mid voltage is best, and every other input either loses codes or leaves the sensor range ambiguous (no point is drawn where the study refuses the range). For the design case the best input is 0.480 VDDA with 6.36 bits against 6.30 bits at the mid voltage. Bit 9 then sits just above the largest sensor capacitance and the slope 32 (1 - v) is larger than 16 LSB per unit. The margin that the mid voltage leaves to bit 9 is lost there, so the mid voltage is kept. Note that an input above the mid voltage with a sensor much larger than 16 units reaches more than 8 bits in this model, up to the 9 bits of the codes with bit 9 set. At 0.75 VDDA a sensor from 0 to 48 units gives codes 895 to 512, or 8.58 bits (a run of ``mems.codes`` outside the study). The two-bit limit therefore holds for the sensor in the place of the MSB capacitor at the mid voltage, as the paper uses it.

Comparison with the paper
~~~~~~~~~~~~~~~~~~~~~~~~~

The paper reports 7.32 bits over the range of four parallel 1 bar sensors. That is log2 160, so the figure is very probably the code span. In this model the mid voltage gives 16 LSB per unit, so 160 codes need a swing of 9.99 units (3.00 pF at 300 fF), 62 % of bit 9's weight. With the largest capacitance just below 16 units, the smallest must then be 37.6 % of it. The paper gives neither the sensor capacitances, their parasitics, the unit capacitor nor the supply of that simulation, and Figs. 8 and 9 are not available in its text, so the case cannot be set up from its data and the 7.32 bits is not reproduced. The paper's Fig. 9 plots INL against sensor capacitance, which is zero in this model. Whatever makes it non-zero there (unit mismatch or a sensor model of its own) is not stated.

Running the study
~~~~~~~~~~~~~~~~~

``make mems`` runs ``python -m gigcap.studies.mems --out build/studies/mems``, which writes transfer.csv (pressure, capacitance and code), inl.csv (each transition in capacitance and its distance from the end-point line), inputs.csv, both plots and summary.json, and copies the plots into doc/figures. It takes about 8 s. If the full-range case misses 8 bits by more than 0.01 bit, or the design range is refused, the study says so, writes no summary.json and exits non-zero. The figures above are from ``make mems`` on the work tree over commit 8b69887.

Transient noise of the comparator
---------------------------------

The noise bench gives the comparator noise as the root sum of squares of a decision part over an assumed band and the parts held at the end of the auto-zero (design document, Comparator, Figures after extraction). This study checks that figure against transient decisions. It counts wrong decisions of the bit 0 trial against overdrive with noise on the plates, fits a cumulative Gaussian (probit) to the counts and compares its sigma with vn_in_uv of the noise bench at tt.

Bench
~~~~~

The bench (benches/trnoise.sp) runs the comparator extracted with R and C and the array extracted with C only, both taken by ``signoff extract`` as ``make characterise`` takes them, at tt with N_az = 4 and the 1.6 us clock. The auto-zero and the node switches run as in the decision bench. After the shorts open, the plates step through the residues of a conversion towards the 340 to 341 transition (-171, 85, -43, 21, -11, 5, -3, 1 and -1 LSB for bits 9 to 1), and the bit 0 trial then puts the overdrive on the plates at a falling edge of CLK. The decision is the level of OUT at the next rising edge, 10.45 periods after the shorts opened, which is where the lower edge of the noise bench's band is placed. A positive overdrive puts IN above the trip point, where OUT must be low.

The noise is a voltage source in series with the plates, so it is referred to VIN as the noise bench's input noise is. Its one-sided density is W + K f^-alpha, and the three parameters are chosen so that it gives the bench's spot densities at 2 MHz and 1 kHz and its decision part over 9.95 kHz to 625 kHz:

.. list-table::
   :header-rows: 1

   * - Quantity at tt
     - Noise bench
     - Source
   * - Density at 2 MHz (nV/sqrt(Hz))
     - 17.14
     - 17.14, of which 16.62 white
   * - Density at 1 kHz (nV/sqrt(Hz))
     - 230.8
     - 230.8
   * - Decision part, 9.95 kHz to 625 kHz (uV)
     - 18.51
     - 18.51, with alpha = 1.055
   * - Total with the held parts (uV)
     - 26.14
     - not a setting of the source

The INV1 loop sees the source during the auto-zero. It tracks the low frequencies, which then cancel at the decision, and the part that it does not follow is held on the array when the short opens, as for the noise of INV1 itself. The run therefore holds the decision-phase noise, the comparator's own response to it up to the latching edge, and a held part that this source leaves through the loop. It does not hold the thermal noise of the INV1 switch or INV2's part held on cc (1.63 uV at tt), because ngspice has no device noise in a transient and the transistors run noise-free. The record has a point every 17 ns with linear interpolation between points, so its white part reaches a noise bandwidth of about 20 MHz. Its 1/f part is the last eighth of a sequence eight times the run's length, so flicker below about 5 kHz is missing, which the auto-zero would cancel at this decision.

The study writes the record itself rather than using ngspice's trnoise source. With ngspice-45 two runs with the same ``setseed``, the same ``set rndseed`` in .spiceinit or the same ``.options seed`` gave different trnoise waveforms: the seed commands reseed ngspice's uniform generator, but they do not refill the pool of Gaussian numbers that trnoise draws from. The study draws white noise and Kasdin's fractional integration of white noise, which is the 1/f method of trnoise, from numpy with a fixed seed for each run, and includes the record as a PWL source. Its densities are 2 s² T for white samples of variance s² at the step T, and 2 q T (2 sin(pi f T))^-alpha for the 1/f part driven with variance q. tests/test_trnoise.py holds a generated record to these within 12 % at 0.1, 1 and 10 MHz. In runs outside the study (Welch spectra of 2 ms records at a 10 ns and a 17 ns step), trnoise followed the same two formulas within 8 % at alpha = 1 and 1.055, and gave 15 % less than the second at alpha = 1.5.

Result
~~~~~~

Without noise the bit 0 decision turns at +136.1 uV (0.042 LSB), found by bisection over -0.25 to +0.25 LSB in ten steps. A smaller overdrive does not bring OUT down from the high level of the bit 1 decision by the latching edge, which is the effect behind the bands of the decision bench. The study then runs nine overdrives, from two times vn_in_uv below that point to two times above it in steps of half of it, with 48 runs each and a seed of its own for every run (7100 to 7531), 432 runs in all.

.. list-table::
   :header-rows: 1

   * - Overdrive (uV)
     - Overdrive (LSB)
     - Wrong decisions of 48
     - Probit fit
   * - 83.8
     - 0.0260
     - 46
     - 46.3
   * - 96.9
     - 0.0301
     - 44
     - 43.7
   * - 110.0
     - 0.0341
     - 41
     - 39.2
   * - 123.0
     - 0.0382
     - 31
     - 32.4
   * - 136.1
     - 0.0422
     - 28
     - 24.1
   * - 149.2
     - 0.0463
     - 12
     - 15.8
   * - 162.3
     - 0.0503
     - 5
     - 9.0
   * - 175.3
     - 0.0544
     - 5
     - 4.4
   * - 188.4
     - 0.0585
     - 4
     - 1.8

The maximum-likelihood probit puts the centre at 136.3 uV, next to the noise-free turning point, and gives a sigma of 29.23 uV with a standard error of 2.29 uV from the curvature of the likelihood. That is 1.118 times vn_in_uv (26.14 uV), inside the study's tolerance of 0.7 to 1.4, outside which a factor of 2 either way falls. Against the decision part alone (18.51 uV) the ratio would be 1.58. The counts lie within the binomial spread of the fit (chi-square 8.4 for 7 degrees of freedom). A second set of 432 runs with seeds 9100 to 9531 (``--seed 9100``, same tree) gave 29.55 uV with a standard error of 2.34 uV, and ``trnoise.fit`` of the two tables together gives 29.40 uV with 1.63 uV, 1.125 times vn_in_uv. The run leaves out the switch's part of the held noise, which lowers its sigma, and it sees white noise beyond the band's upper edge, which raises it.

White part of the decision
~~~~~~~~~~~~~~~~~~~~~~~~~~

The upper edge of the band, 1/T, stands for the comparator's response in the decision window. To check it alone, ``--part white`` runs the same decisions with the white part of the record only, set to zero until the shorts open, so that nothing of it is held and no flicker is present. The reference is the white part of the decision band, the square root of W (f_high - f_low), 13.03 uV. The runs use the same overdrive steps in units of that reference and the same seeds, 432 runs in 1159 s.

.. list-table::
   :header-rows: 1

   * - Overdrive (uV)
     - Wrong decisions of 48
   * - 110.0
     - 47
   * - 116.6
     - 44
   * - 123.1
     - 44
   * - 129.6
     - 35
   * - 136.1
     - 25
   * - 142.6
     - 14
   * - 149.1
     - 12
   * - 155.7
     - 7
   * - 162.2
     - 2

The fit gives a centre of 138.2 uV and a sigma of 14.22 uV with a standard error of 1.12 uV (chi-square 4.4 for 7 degrees of freedom), 1.091 times the reference. The white noise that reaches the decision therefore has a noise bandwidth of about 1.19 times the 615 kHz of the band, which lies within the statistical error of the 1/T edge. The remaining excess of the total check lies in the held part and the flicker noise, which this run does not contain.

A first attempt at a decision-only run subtracted the whole record's value at the opening from the record after it, as a sampler of unlimited bandwidth would. It gave a sigma of 150 uV against 18.51 uV, because such a sampler holds the full 90 uV rms of one white point of the record. That variant is not part of the study.

Running the study
~~~~~~~~~~~~~~~~~

``make trnoise`` runs ``python -m gigcap.studies.trnoise --workers 2`` outside CI. It extracts the two cells into build/studies/trnoise/extracted, runs the noise bench at tt on them, finds the turning point and runs the 432 decisions on two ngspice jobs, with every run in a folder of its own under build/studies/trnoise/runs. It writes the counts to build/studies/trnoise/trnoise.csv and the fit, the ratio and the noise figures to summary.json. It exits non-zero if the noise-free decision does not turn inside the search, if fewer than two overdrives have mixed decisions, or if the ratio falls outside the tolerance. ``--seed`` sets the seed of the first run, ``--part white`` runs the check of the white part above, and ``--refit`` fits the table of the last run again without simulating. The figures above are from ``python -m gigcap.studies.trnoise --workers 2`` (with ``--part white --work build/studies/trnoise/white`` for the white part) on the work tree over commit 8b69887, which held uncommitted work of other tasks but none in the comparator, the array, their generators or their benches. The noise bench gave the same figures at tt as design/comparator.figures.json. The whole study took 1111 s, about 5 s for each of its 445 ngspice runs on two jobs.
