* noise.sp : comparator's input noise at its trip level
* -----------------------------------------------------------------------------
* The comparator alone, as in the offset bench, with its sense input held where the
* output sits in the middle of its swing. The output noise, integrated from
* 10 Hz to 10 GHz, is referred to the input by the small signal gain at
* 1 kHz. ngspice has no periodic noise analysis, so this is an estimate of
* the noise that a slow ramp sees at the decision.
*
* The transition is a few microvolts wide at some corners, narrower than any
* level a sweep can set, so a bench loop finds the operating point. It
* drives sense from the output's distance to half of vdd through 1 GOhm,
* and 1 F from sense to the AC source cuts the loop above a few nHz.

.include ../comparator_alone.spice

* KLU breaks .noise in ngspice, so this deck keeps Sparse 1.3.
.options sparse

bloop     loop      0  v = {vtrip} + v(fire_raw) - {vdd / 2}
rloop     loop      sense  1g
cloop     sense     ac_in  1
vac       ac_in     0  dc 0 ac 1

.control
op
let sense_v = v(sense)
let output_v = v(fire_raw)
echo "noise_sense_v = $&sense_v"
echo "noise_output_v = $&output_v"
ac dec 1 1k 1k
let gain = abs(v(fire_raw))
set gain_value = "$&gain"
noise v(fire_raw) vac dec 10 10 10G
setplot noise2
let noise_uv = onoise_total / $gain_value * 1e6
echo "gain = $gain_value"
echo "noise_uv = $&noise_uv"
.endc

.end
