bidbranch ADC model: capacitances on the top plates of one branch
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vtop=0.79

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vref 0 {vref}
xbias vbn 0 vref 0 bias

* BRANCH IN CONVERSION
* Reset switches off, Cs bottom plates grounded, every other plate at its level while sampling. The
* comparator is enabled with its latch in reset, so its preamp loads the top plates as in a decision.
vsample_b sample_b 0 {vdd}
vclk clk 0 {vdd}
ven cmp_en 0 {vdd}
xdac top_p top_n vs_p vs_n sample_b vref 0
+ p_h1 p_l1 n_h1 n_l1 p_h2 p_l2 n_h2 n_l2 p_h3 p_l3 n_h3 n_l3 p_h4 p_l4 n_h4 n_l4 p_h5 p_l5 n_h5 n_l5 p_h6 p_l6
+ n_h6 n_l6 p_h7 p_l7 n_h7 n_l7 p_h8 p_l8 n_h8 n_l8 p_h9 p_l9 n_h9 n_l9 p_h10 n_h10 p_h11 n_h11 p_dh n_dl cdac
xcmp top_n top_p clk cmp_en dec vbn vdd 0 comparator
cdec dec 0 5f

* BOTTOM PLATES
vvs_p vs_p 0 dc 0 ac 0
vvs_n vs_n 0 dc 0 ac 0
vp_h1 p_h1 0 dc {vref} ac 0
vp_l1 p_l1 0 dc 0 ac 0
vn_h1 n_h1 0 dc {vref} ac 0
vn_l1 n_l1 0 dc 0 ac 0
vp_h2 p_h2 0 dc {vref} ac 0
vp_l2 p_l2 0 dc 0 ac 0
vn_h2 n_h2 0 dc {vref} ac 0
vn_l2 n_l2 0 dc 0 ac 0
vp_h3 p_h3 0 dc {vref} ac 0
vp_l3 p_l3 0 dc 0 ac 0
vn_h3 n_h3 0 dc {vref} ac 0
vn_l3 n_l3 0 dc 0 ac 0
vp_h4 p_h4 0 dc {vref} ac 0
vp_l4 p_l4 0 dc 0 ac 0
vn_h4 n_h4 0 dc {vref} ac 0
vn_l4 n_l4 0 dc 0 ac 0
vp_h5 p_h5 0 dc {vref} ac 0
vp_l5 p_l5 0 dc 0 ac 0
vn_h5 n_h5 0 dc {vref} ac 0
vn_l5 n_l5 0 dc 0 ac 0
vp_h6 p_h6 0 dc {vref} ac 0
vp_l6 p_l6 0 dc 0 ac 0
vn_h6 n_h6 0 dc {vref} ac 0
vn_l6 n_l6 0 dc 0 ac 0
vp_h7 p_h7 0 dc {vref} ac 0
vp_l7 p_l7 0 dc 0 ac 0
vn_h7 n_h7 0 dc {vref} ac 0
vn_l7 n_l7 0 dc 0 ac 0
vp_h8 p_h8 0 dc {vref} ac 0
vp_l8 p_l8 0 dc 0 ac 0
vn_h8 n_h8 0 dc {vref} ac 0
vn_l8 n_l8 0 dc 0 ac 0
vp_h9 p_h9 0 dc {vref} ac 0
vp_l9 p_l9 0 dc 0 ac 0
vn_h9 n_h9 0 dc {vref} ac 0
vn_l9 n_l9 0 dc 0 ac 0
vp_h10 p_h10 0 dc {vref} ac 0
vn_h10 n_h10 0 dc {vref} ac 0
vp_h11 p_h11 0 dc {vref} ac 0
vn_h11 n_h11 0 dc {vref} ac 0
vp_dh p_dh 0 dc {vref} ac 0
vn_dl n_dl 0 dc 0 ac 0

* TOP-PLATE BIAS
* The tops float in conversion. 1 GOhm to the conversion common mode sets the operating point and is
* 15000 times the 2.5 pF reactance at 1 MHz.
vtop cm 0 {vtop}
rbiasp top_p cm 1g
rbiasn top_n cm 1g
itop_p 0 top_p dc 0 ac 0
itop_n 0 top_n dc 0 ac 0

.control
op

* BOTH TOPS FOR A CURRENT INTO EACH
* The four responses are the 2x2 impedance of the tops, which holds their capacitances to ground and to
* each other.
foreach top top_p top_n
  alter i$top acmag = 1
  ac lin 1 1meg 1meg
  let re_p = real(v(top_p))
  let im_p = imag(v(top_p))
  let re_n = real(v(top_n))
  let im_n = imag(v(top_n))
  echo "inject $top = $&re_p $&im_p $&re_n $&im_n" >> model_capacitance.txt
  alter i$top acmag = 0
end

* BOTH TOPS FOR EACH PLATE
foreach plate vs_p p_h1 p_l1 p_h2 p_l2 p_h3 p_l3 p_h4 p_l4 p_h5 p_l5 p_h6 p_l6 p_h7 p_l7 p_h8 p_l8 p_h9 p_l9 p_h10 p_h11 p_dh vs_n n_h1 n_l1 n_h2 n_l2 n_h3 n_l3 n_h4 n_l4 n_h5 n_l5 n_h6 n_l6 n_h7 n_l7 n_h8 n_l8 n_h9 n_l9 n_h10 n_h11 n_dl
  alter v$plate acmag = 1
  ac lin 1 1meg 1meg
  let re_p = real(v(top_p))
  let im_p = imag(v(top_p))
  let re_n = real(v(top_n))
  let im_n = imag(v(top_n))
  echo "plate $plate = $&re_p $&im_p $&re_n $&im_n" >> model_capacitance.txt
  alter v$plate acmag = 0
end
.endc

.end
