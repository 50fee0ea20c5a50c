* Stand-in for the comparator in benches/decision.sp, written for tests/test_decision_bench.py.
* The auto-zero pulls IN to a fixed trip point of 1.45 V through 1 kohm while AZN is low. OUT goes high
* when IN is below the trip point plus OFFSET, as an ideal comparator would, and then through an R C of
* TAU to OUT, so that a decision takes TAU ln 2 to cross VDDD / 2. Ideal elements, bench use only.
* The threshold sits 1 uV above the trip point so that OUT rests high at the balanced auto-zero point, the state
* that the cases of the tests were written for; at the trip point itself the solver's last nanovolt decided it,
* and a cap_cmim on IN in place of a plain capacitor flipped it.
.subckt comparator in out azn en enn vdda vddd vss
s1 in trip vss azn closed_low
r1 trip trip0 1k
vtrip trip0 vss 1.45
bdecide raw vss v = v(vddd)*(v(in) < 1.45 + OFFSET + 1u ? 1 : 0)
rtau raw out 1k
ctau out vss {TAU/1k}
.model closed_low sw vt=-1.65 vh=0 ron=1m roff=1e15
.ends comparator
