bidbranch ADC model: comparator offsets of 16 mismatch copies at DC
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vcm=0.79 vlatcm=0.8

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vref 0 {vref}
xbias vbn 0 vref 0 bias

* COMPARATORS
* Each copy is its own instance, so each has its own mismatch draw. The clock is held high, so the
* preamps run with the latches in reset, as when a decision starts.
vclk clk 0 {vdd}
ven cmp_en 0 {vdd}
vcm cm 0 {vcm}
vdiff inp cm 0
xcmp1 inp cm clk cmp_en dec1 vbn vdd 0 comparator
cdec1 dec1 0 5f
xcmp2 inp cm clk cmp_en dec2 vbn vdd 0 comparator
cdec2 dec2 0 5f
xcmp3 inp cm clk cmp_en dec3 vbn vdd 0 comparator
cdec3 dec3 0 5f
xcmp4 inp cm clk cmp_en dec4 vbn vdd 0 comparator
cdec4 dec4 0 5f
xcmp5 inp cm clk cmp_en dec5 vbn vdd 0 comparator
cdec5 dec5 0 5f
xcmp6 inp cm clk cmp_en dec6 vbn vdd 0 comparator
cdec6 dec6 0 5f
xcmp7 inp cm clk cmp_en dec7 vbn vdd 0 comparator
cdec7 dec7 0 5f
xcmp8 inp cm clk cmp_en dec8 vbn vdd 0 comparator
cdec8 dec8 0 5f
xcmp9 inp cm clk cmp_en dec9 vbn vdd 0 comparator
cdec9 dec9 0 5f
xcmp10 inp cm clk cmp_en dec10 vbn vdd 0 comparator
cdec10 dec10 0 5f
xcmp11 inp cm clk cmp_en dec11 vbn vdd 0 comparator
cdec11 dec11 0 5f
xcmp12 inp cm clk cmp_en dec12 vbn vdd 0 comparator
cdec12 dec12 0 5f
xcmp13 inp cm clk cmp_en dec13 vbn vdd 0 comparator
cdec13 dec13 0 5f
xcmp14 inp cm clk cmp_en dec14 vbn vdd 0 comparator
cdec14 dec14 0 5f
xcmp15 inp cm clk cmp_en dec15 vbn vdd 0 comparator
cdec15 dec15 0 5f
xcmp16 inp cm clk cmp_en dec16 vbn vdd 0 comparator
cdec16 dec16 0 5f

* LATCH INPUT PAIRS
* Each copy's own latch input stage with its tail on and drains at VDD, gates near the preamp output
* common mode. Its offset divided by the preamp gain adds to the comparator's.
vlatcm latcm 0 {vlatcm}
vlatin latp latcm 0
xlatch1 drainm1 drainp1 latp latcm vdd 0 comparator_latch_input
vsensem1 vdd drainm1 0
vsensep1 vdd drainp1 0
xlatch2 drainm2 drainp2 latp latcm vdd 0 comparator_latch_input
vsensem2 vdd drainm2 0
vsensep2 vdd drainp2 0
xlatch3 drainm3 drainp3 latp latcm vdd 0 comparator_latch_input
vsensem3 vdd drainm3 0
vsensep3 vdd drainp3 0
xlatch4 drainm4 drainp4 latp latcm vdd 0 comparator_latch_input
vsensem4 vdd drainm4 0
vsensep4 vdd drainp4 0
xlatch5 drainm5 drainp5 latp latcm vdd 0 comparator_latch_input
vsensem5 vdd drainm5 0
vsensep5 vdd drainp5 0
xlatch6 drainm6 drainp6 latp latcm vdd 0 comparator_latch_input
vsensem6 vdd drainm6 0
vsensep6 vdd drainp6 0
xlatch7 drainm7 drainp7 latp latcm vdd 0 comparator_latch_input
vsensem7 vdd drainm7 0
vsensep7 vdd drainp7 0
xlatch8 drainm8 drainp8 latp latcm vdd 0 comparator_latch_input
vsensem8 vdd drainm8 0
vsensep8 vdd drainp8 0
xlatch9 drainm9 drainp9 latp latcm vdd 0 comparator_latch_input
vsensem9 vdd drainm9 0
vsensep9 vdd drainp9 0
xlatch10 drainm10 drainp10 latp latcm vdd 0 comparator_latch_input
vsensem10 vdd drainm10 0
vsensep10 vdd drainp10 0
xlatch11 drainm11 drainp11 latp latcm vdd 0 comparator_latch_input
vsensem11 vdd drainm11 0
vsensep11 vdd drainp11 0
xlatch12 drainm12 drainp12 latp latcm vdd 0 comparator_latch_input
vsensem12 vdd drainm12 0
vsensep12 vdd drainp12 0
xlatch13 drainm13 drainp13 latp latcm vdd 0 comparator_latch_input
vsensem13 vdd drainm13 0
vsensep13 vdd drainp13 0
xlatch14 drainm14 drainp14 latp latcm vdd 0 comparator_latch_input
vsensem14 vdd drainm14 0
vsensep14 vdd drainp14 0
xlatch15 drainm15 drainp15 latp latcm vdd 0 comparator_latch_input
vsensem15 vdd drainm15 0
vsensep15 vdd drainp15 0
xlatch16 drainm16 drainp16 latp latcm vdd 0 comparator_latch_input
vsensem16 vdd drainm16 0
vsensep16 vdd drainp16 0

.control
* A balance outside a sweep leaves its measure at -1, which the bench refuses.
dc vdiff -8m 8m 0.2m
let balance = v(xcmp1.outp) - v(xcmp1.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 1 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp2.outp) - v(xcmp2.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 2 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp3.outp) - v(xcmp3.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 3 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp4.outp) - v(xcmp4.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 4 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp5.outp) - v(xcmp5.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 5 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp6.outp) - v(xcmp6.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 6 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp7.outp) - v(xcmp7.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 7 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp8.outp) - v(xcmp8.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 8 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp9.outp) - v(xcmp9.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 9 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp10.outp) - v(xcmp10.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 10 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp11.outp) - v(xcmp11.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 11 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp12.outp) - v(xcmp12.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 12 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp13.outp) - v(xcmp13.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 13 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp14.outp) - v(xcmp14.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 14 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp15.outp) - v(xcmp15.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 15 = $&at $&slope" >> model_offset.txt
let balance = v(xcmp16.outp) - v(xcmp16.outm)
let at = -1
let slope = 0
meas dc at when balance=0
let gradient = deriv(balance)
meas dc slope find gradient at=$&at
echo "preamp 16 = $&at $&slope" >> model_offset.txt
dc vlatin -60m 60m 1m
let sensed = i(vsensem1) - i(vsensep1)
let at = -1
meas dc at when sensed=0
echo "latch 1 = $&at" >> model_offset.txt
let sensed = i(vsensem2) - i(vsensep2)
let at = -1
meas dc at when sensed=0
echo "latch 2 = $&at" >> model_offset.txt
let sensed = i(vsensem3) - i(vsensep3)
let at = -1
meas dc at when sensed=0
echo "latch 3 = $&at" >> model_offset.txt
let sensed = i(vsensem4) - i(vsensep4)
let at = -1
meas dc at when sensed=0
echo "latch 4 = $&at" >> model_offset.txt
let sensed = i(vsensem5) - i(vsensep5)
let at = -1
meas dc at when sensed=0
echo "latch 5 = $&at" >> model_offset.txt
let sensed = i(vsensem6) - i(vsensep6)
let at = -1
meas dc at when sensed=0
echo "latch 6 = $&at" >> model_offset.txt
let sensed = i(vsensem7) - i(vsensep7)
let at = -1
meas dc at when sensed=0
echo "latch 7 = $&at" >> model_offset.txt
let sensed = i(vsensem8) - i(vsensep8)
let at = -1
meas dc at when sensed=0
echo "latch 8 = $&at" >> model_offset.txt
let sensed = i(vsensem9) - i(vsensep9)
let at = -1
meas dc at when sensed=0
echo "latch 9 = $&at" >> model_offset.txt
let sensed = i(vsensem10) - i(vsensep10)
let at = -1
meas dc at when sensed=0
echo "latch 10 = $&at" >> model_offset.txt
let sensed = i(vsensem11) - i(vsensep11)
let at = -1
meas dc at when sensed=0
echo "latch 11 = $&at" >> model_offset.txt
let sensed = i(vsensem12) - i(vsensep12)
let at = -1
meas dc at when sensed=0
echo "latch 12 = $&at" >> model_offset.txt
let sensed = i(vsensem13) - i(vsensep13)
let at = -1
meas dc at when sensed=0
echo "latch 13 = $&at" >> model_offset.txt
let sensed = i(vsensem14) - i(vsensep14)
let at = -1
meas dc at when sensed=0
echo "latch 14 = $&at" >> model_offset.txt
let sensed = i(vsensem15) - i(vsensep15)
let at = -1
meas dc at when sensed=0
echo "latch 15 = $&at" >> model_offset.txt
let sensed = i(vsensem16) - i(vsensep16)
let at = -1
meas dc at when sensed=0
echo "latch 16 = $&at" >> model_offset.txt
.endc

.end
