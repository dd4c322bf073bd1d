comparator input-referred noise estimated from .noise of the preamplifier and the latch input pair

.param vcm=0.79 vsmall=2m

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vref 0 {vref}
xbias vbn 0 vref 0 bias

* COMPARATOR
* The clock starts high, so the operating point for .noise has the latch in reset and the preamp loaded as
* in the converter. The single low phase is used only to time the latch integration.
vclk clk 0 pulse({vdd} 0 1n 100p 100p 20n 40n)
xenable cmp_en vdd vdd 0 sg13g2_buf_1
vcm cm 0 {vcm}
vdiff inp cm dc {vsmall} ac 1
xdut inp cm clk cmp_en dec vbn vdd 0 comparator
xload decbuf dec vdd 0 sg13g2_buf_1

* LATCH INPUT PAIR AT THE START OF INTEGRATION
* The comparator's own latch input stage with its tail on, drains held at VDD, gates at the preamp
* output common mode. The output is the difference of the drain currents, through noiseless sensing sources.
vlatcm latcm 0 0.8
vlatin latp latcm dc 0 ac 1
xlatch drainm drainp latp latcm vdd 0 comparator_latch_input
vsensem vdd drainm 0
vsensep vdd drainp 0
hsensem diffm 0 vsensem 1k
hsensep pairout diffm vsensep -1k

* POLY RESISTOR NOISE CHECK
* A poly resistor against a noiseless feed and a plain resistor of the same measured value. Both
* dividers must give the same noise.
vpoly polysrc 0 dc 0.3 ac 1
rfeedpoly polysrc polymid 36k noisy=0
xrpoly polymid 0 0 rppd w=0.5u l=8u b=7
rfeedplain polysrc plainmid 36k noisy=0
rplain plainmid 0 36k

.csparam supply={vdd}

.control
echo "note: noise_uv is an estimate from .noise, because ngspice has no periodic noise analysis"

* PREAMP BIAS AND GAIN
op
let poly_ohm = 36k*v(polymid)/(v(polysrc) - v(polymid))
set poly_ohm_value = "$&poly_ohm"

* INPUT PAIR HEADROOM
let vds_first = v(xdut.mid1p) - v(xdut.tail1)
let vds_second = v(xdut.outp) - v(xdut.tail2)
.include $ROOT/benches/comparator_headroom.inc
let preamp_cm = (v(xdut.outp) + v(xdut.outm))/2
set preamp_cm_value = "$&preamp_cm"
alter vlatcm dc = $preamp_cm_value
ac lin 1 100k 100k
let preamp_gain = mag(v(xdut.outp) - v(xdut.outm))
set preamp_gain_value = "$&preamp_gain"

* LATCH INTEGRATION TIME
* Integration is taken to end where the latch output common mode has fallen by 0.3 V, about one PMOS
* threshold. A short window gives a wide noise bandwidth, so the estimate errs high.
tran 5p 8n
let half = supply/2
let latch_cm = (v(xdut.latm) + v(xdut.latp))/2
let end_level = supply - 0.3
let integration = -1
meas tran integration trig v(xdut.eval) val=$&half rise=1 targ latch_cm val=$&end_level fall=1
if integration <= 0
  echo "error: latch integration time not measured"
  quit 1
end
let bandwidth = 1/(2*integration)
set integration_value = "$&integration"
set bandwidth_value = "$&bandwidth"

* PREAMP OUTPUT NOISE OVER THE LATCH BANDWIDTH
noise v(xdut.outp, xdut.outm) vdiff dec 100 100k $bandwidth_value
setplot noise2
let preamp_output_rms = onoise_total
set preamp_output_value = "$&preamp_output_rms"

* LATCH INPUT PAIR NOISE OVER THE SAME BANDWIDTH
noise v(pairout) vlatin dec 100 100k $bandwidth_value
setplot noise4
let latch_input_rms = inoise_total
set latch_input_value = "$&latch_input_rms"

* POLY RESISTOR CHECK
alter rplain = $poly_ohm_value
noise v(polymid) vpoly dec 10 1meg 10meg
setplot noise6
let poly_rms = onoise_total
noise v(plainmid) vpoly dec 10 1meg 10meg
setplot noise8
let poly_noise_ratio = noise6.poly_rms/onoise_total

* RESULTS
let gain = $preamp_gain_value
let preamp_input_uv = 1e6*$preamp_output_value/gain
let latch_input_uv = 1e6*$latch_input_value/gain
let noise_uv = sqrt(preamp_input_uv^2 + latch_input_uv^2)
let integration_ps = 1e12*$integration_value
let bandwidth_ghz = 1e-9*$bandwidth_value
echo "preamp_gain = $&gain"
echo "preamp_cm_v = $preamp_cm_value"
echo "integration_ps = $&integration_ps"
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "preamp_noise_uv = $&preamp_input_uv"
echo "latch_noise_uv = $&latch_input_uv"
echo "poly_noise_ratio = $&poly_noise_ratio"
if poly_noise_ratio < 0.9
  echo "error: the poly resistor is quieter than a plain resistor in .noise"
  quit 1
end
echo "noise_uv = $&noise_uv"
.endc

.end
