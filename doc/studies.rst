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
