bidbranch ADC model: settling of the largest step's plate through its driver
.include $SIGNOFF_HEADER
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $SIGNOFF_NETLIST

.param vtop=0.79

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vref}

* STEP 1 P_H DRIVER
* lo of step 1 rises through the kit buffer that the controller's line has, so P_H falls from VREF.
vlo lo_source 0 pulse(0 {vdd} 1n 100p 100p 40n 80n)
xbuffer lo lo_source vdd 0 sg13g2_buf_1
xdriver lo p_h1 vref 0 cdac_driver wp=4u wn=2u

* BRANCH
vsample_b sample_b 0 {vdd}
vvs_p vs_p 0 0
vvs_n vs_n 0 0
xdac top_p top_n vs_p vs_n sample_b vref 0
+ p_h1 p_l1 n_h1 n_l1 p_h2 p_l2 n_h2 n_l2 p_h3 p_l3 n_h3 n_l3 p_h4 p_l4 n_h4 n_l4 p_h5 p_l5 n_h5 n_l5 p_h6 p_l6
+ n_h6 n_l6 p_h7 p_l7 n_h7 n_l7 p_h8 p_l8 n_h8 n_l8 p_h9 p_l9 n_h9 n_l9 p_h10 n_h10 p_h11 n_h11 p_dh n_dl cdac
cinp top_p 0 100f
cinn top_n 0 100f
vp_l1 p_l1 0 0
vn_h1 n_h1 0 {vref}
vn_l1 n_l1 0 0
vp_h2 p_h2 0 {vref}
vp_l2 p_l2 0 0
vn_h2 n_h2 0 {vref}
vn_l2 n_l2 0 0
vp_h3 p_h3 0 {vref}
vp_l3 p_l3 0 0
vn_h3 n_h3 0 {vref}
vn_l3 n_l3 0 0
vp_h4 p_h4 0 {vref}
vp_l4 p_l4 0 0
vn_h4 n_h4 0 {vref}
vn_l4 n_l4 0 0
vp_h5 p_h5 0 {vref}
vp_l5 p_l5 0 0
vn_h5 n_h5 0 {vref}
vn_l5 n_l5 0 0
vp_h6 p_h6 0 {vref}
vp_l6 p_l6 0 0
vn_h6 n_h6 0 {vref}
vn_l6 n_l6 0 0
vp_h7 p_h7 0 {vref}
vp_l7 p_l7 0 0
vn_h7 n_h7 0 {vref}
vn_l7 n_l7 0 0
vp_h8 p_h8 0 {vref}
vp_l8 p_l8 0 0
vn_h8 n_h8 0 {vref}
vn_l8 n_l8 0 0
vp_h9 p_h9 0 {vref}
vp_l9 p_l9 0 0
vn_h9 n_h9 0 {vref}
vn_l9 n_l9 0 0
vp_h10 p_h10 0 {vref}
vn_h10 n_h10 0 {vref}
vp_h11 p_h11 0 {vref}
vn_h11 n_h11 0 {vref}
vp_dh p_dh 0 {vref}
vn_dl n_dl 0 0

* TOP-PLATE BIAS
vtop cm 0 {vtop}
rbiasp top_p cm 1g
rbiasn top_n cm 1g

.csparam reference={vref}

.control
tran 2p 12n
let tenth = reference/10
let hundredth = reference/100
let tenth_at = -1
let hundredth_at = -1
meas tran tenth_at when v(p_h1)=$&tenth fall=1
meas tran hundredth_at when v(p_h1)=$&hundredth fall=1
if tenth_at <= 0 | hundredth_at <= tenth_at
  echo "error: the step 1 plate did not settle through 10% and 1% of its swing"
  quit 1
end
let tau = (hundredth_at - tenth_at)/ln(10)
echo "tau_s = $&tau" >> model_settling.txt
.endc

.end
