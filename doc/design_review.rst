Design review
=============

The plan of ``sar10`` was reviewed before any design work, and a second set of cases was filed against it later. Each finding below keeps its failing case, its severity, the fix that the plan took, and the test or run that covers it. "Not built yet" means that the part or bench does not exist, and the matching row of signoff/pending says so.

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
     - Not built yet: range bench at VIN = 0.05 V (node_max row) and the 0 to 1 and 31 to 32 transitions of the carries bench at ss_wcs_cold and sf_wcs_hot.
   * - DR2
     - Plates falling on the edge that closes the MSB clamp drive the node to about -1.4 V at VIN = VDDA. A slow clamp at track start lets the node reach 4.3 V.
     - high
     - Node switches close at a rising edge and plates return to VSS at the following falling edge. The clamp R C at ss_wcs_cold is at most a tenth of the plate rise time.
     - Not built yet: node_max and node_min rows of the range bench at every corner, and a crossing run at ss with bcs at -40 C.
   * - DR3
     - A full supply transient and bisected carries cost about 250 core-minutes of CI against a budget of 80.
     - high
     - Supply is built from one conversion, eight idle cycles and an idle operating point. Carries take one conversion per transition. CI prints each bench's time.
     - .ci/run prints the time of every bench run. The supply and carries benches are not built yet, nor is the full-period supply run.
   * - DR4
     - Halving L of INV1 doubles its current and gm, so an honest design cannot be pushed past the noise limit by it.
     - high
     - The design is not made noisier. The fault stays a listed miss when it is not caught, and a second fault with the same patch must fail the noise proof.
     - Fault comparator_half_l in the sign-off run, listed in signoff/pending while it is not caught. comparator_half_l_proof is not built yet.
   * - DR5
     - Proof tolerances on DNL and wake-up pass a factor of 2 or a wrong edge.
     - medium
     - Bit weights within 1 %, DNL within 20 % on a case with the bridge 3 % off, conversion length exact in cycles, auto-zero residue within 30 %.
     - Not built yet: make proof.
   * - DR6
     - A 100 um2 unit gives no DNL margin, and 500 seeds fail about 6 % of the time.
     - medium
     - 0.15 LSB kept for systematic error and noise, 4.3 sigma on the rest, a unit near 200 um2 and a 19 pF array. N_az and the INV1 current are sized for the slewing of the auto-zero.
     - The auto-zero part: make size (gigcap/firstcut.py) and the autozero bench of the sign-off run, which settle the input from VDDA with 19 pF in two cycles at every corner. The array and the mismatch rows are not built yet.
   * - DR7
     - START asserted 4 us before PD falls lets the auto-zero start from the clamped state and gives a wrong code with EOC.
     - medium
     - PD is synchronised, holds the sequencer idle, clears EOC, keeps D and ignores START. PD during a conversion ends it through the normal end order.
     - Not built yet: wakeup bench (false_eoc row) and a logic test with PD asserted in the fifth trial.
   * - DR8
     - The single units can never sit at the array centre, so the centroid rule fails a correct array.
     - medium
     - Single units fill the four central cells, and multi-unit bits are centred within 0.1 um.
     - Not built yet: make check-layout and its faults.
   * - DR9
     - The LSB node keeps -Cs VDDA from its release, so equation (1) misses its voltage by about 0.1 V.
     - medium
     - The equation check compares the MSB node voltage, where that charge cancels, with the converter's own reset sequence.
     - Not built yet: make check-equations.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a rejected bit the MSB node sits 32 LSB below Vm and saturates INV1 and INV2. If the comparator cannot recover within half a clock period, the next decision at half an LSB is wrong. The carries bench reads only the node residue and the transfer bench uses AC weights, so no DNL row would see it.
     - high
     - The carries bench finds each transition from the output code D. The comparator is sized to decide within a quarter period after a 32 LSB residue of the other sign.
     - The decision bench of the sign-off run (both signs at every corner, extracted) and make size. The carries bench is not built yet, and its rows in signoff/pending carry the rule.
   * - 2
     - With PD low at power-up the one-hot sequencer can come up with two bits or none set, and the comparator may stay powered.
     - medium
     - PD resets every sequencer and control flip-flop from any state. PD must be high with CLK running at power-up.
     - Not built yet: a logic run from an illegal state. The rule stands in the sarlogic row of signoff/pending.
   * - 3
     - A host that stops CLK with PD leaves the comparator on and EOC set, because PD acts only through clocked flip-flops.
     - medium
     - CLK must run for three cycles after PD rises before it stops.
     - Not built yet: the wakeup bench stops and restarts CLK around PD. The rule stands in the wakeup and false_eoc rows of signoff/pending.
   * - 4
     - START held high through the release of PD is read as either a new edge or no edge, so no conversion may start.
     - medium
     - A START already high when PD is released starts one conversion, and the edge detector is held cleared while PD is high.
     - Not built yet: the wakeup bench holds START high through the release. The rule stands in the wakeup and false_eoc rows of signoff/pending.
   * - 5
     - At VIN = VDDA all 31 LSB units fall at the end, while the range bench at VDDA - 0.05 V lets only 16 fall, so the LSB node dip is underestimated by about half.
     - medium
     - The range bench runs at VIN = 0 and at a level that gives code 1023, and checks the code.
     - Not built yet: range bench. The rule stands in the node_min row of signoff/pending.
