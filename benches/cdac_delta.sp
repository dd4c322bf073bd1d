bidbranch CDAC: full scale, delta and step weights of one branch's array at its top plates
.include $ROOT/cells/adc_core.spice

* TIMING
* In the schematic every plate settles with a time constant of 0.17 to 0.22 ns at slow. A trial
* extraction of the first array layout slowed the step 6 plates to 0.95 ns, so each 20 ns slot is read
* 19 ns after its edge, and the post checks that the difference held still over the second half.
* The holds are 60 ns, with the input change early in them: over 100 ns holds the tops drifted 0.010
* to 0.013 LSB in the second half at ff, 85 C, 1.08 V, slowly and not by settling, which the check
* refused.
.param edge=100p track=187.5n hold=60n slot=20n
.param prime=20n first=200n fall1={first+track} fall2={fall1+hold+track} fall3={fall2+hold+track}
.param moves={fall3+50n} moved={moves+47*slot}
.param vtop=0.79

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vref}

* INPUT THROUGH THE SOURCE IMPEDANCE
* +full scale, -full scale, then mid-scale for the plate moves. Each change falls in a hold.
vsrcp srcp 0 pwl(0 {vref} {fall1+5n} {vref} {fall1+15n} 0 {fall2+5n} 0 {fall2+15n} {vref/2})
vsrcn srcn 0 pwl(0 0 {fall1+5n} 0 {fall1+15n} {vref} {fall2+5n} {vref} {fall2+15n} {vref/2})
rsrcp srcp vinp 100
rsrcn srcn vinn 100

* SAMPLE
* The DC value holds, so the small-signal analysis sees the reset switches off. The transient starts
* tracking instead, because floating tops at its operating point stopped ngspice at slow in the
* converter, and the first hold recharges the boost capacitors before the first real sample.
vsample sample_src 0 dc 0 pwl(0 {vdd} {prime} {vdd} {prime+edge} 0
+ {first} 0 {first+edge} {vdd} {fall1} {vdd} {fall1+edge} 0
+ {fall1+hold} 0 {fall1+hold+edge} {vdd} {fall2} {vdd} {fall2+edge} 0
+ {fall2+hold} 0 {fall2+hold+edge} {vdd} {fall3} {vdd} {fall3+edge} 0)
xbsample sample sample_src vdd 0 sg13g2_buf_2
xsb sample_b sample vdd 0 sg13g2_inv_2

* SAMPLERS
xsp vinp drive_vs_p sample vdd 0 sampler
xsn vinn drive_vs_n sample vdd 0 sampler

* MOVE LINES
* Move n is on from slot 2n-1 to slot 2n, so each move is read against the settled slot before it.
* Order: delta, then the decision-1 and decision-0 moves of steps 1 to 11.
.subckt cdac_move line vdd index=1
vline source 0 pwl(0 0 {moves+(2*index-1)*slot} 0 {moves+(2*index-1)*slot+edge} {vdd}
+ {moves+2*index*slot} {vdd} {moves+2*index*slot+edge} 0)
xbuffer line source vdd 0 sg13g2_buf_1
.ends cdac_move

xdelta delta vdd cdac_move index=1
xstep1_hi step1_hi vdd cdac_move index=2
xstep1_lo step1_lo vdd cdac_move index=3
xstep2_hi step2_hi vdd cdac_move index=4
xstep2_lo step2_lo vdd cdac_move index=5
xstep3_hi step3_hi vdd cdac_move index=6
xstep3_lo step3_lo vdd cdac_move index=7
xstep4_hi step4_hi vdd cdac_move index=8
xstep4_lo step4_lo vdd cdac_move index=9
xstep5_hi step5_hi vdd cdac_move index=10
xstep5_lo step5_lo vdd cdac_move index=11
xstep6_hi step6_hi vdd cdac_move index=12
xstep6_lo step6_lo vdd cdac_move index=13
xstep7_hi step7_hi vdd cdac_move index=14
xstep7_lo step7_lo vdd cdac_move index=15
xstep8_hi step8_hi vdd cdac_move index=16
xstep8_lo step8_lo vdd cdac_move index=17
xstep9_hi step9_hi vdd cdac_move index=18
xstep9_lo step9_lo vdd cdac_move index=19
xstep10_hi step10_hi vdd cdac_move index=20
xstep10_lo step10_lo vdd cdac_move index=21
xstep11_hi step11_hi vdd cdac_move index=22
xstep11_lo step11_lo vdd cdac_move index=23

* STEP DRIVERS
* The sizes of adc_branch in cells/adc_core.spice.
xstep1 step1_hi step1_lo drive_p_h1 drive_p_l1 drive_n_h1 drive_n_l1 vdd vref 0 adc_step wp=4u wn=2u
xstep2 step2_hi step2_lo drive_p_h2 drive_p_l2 drive_n_h2 drive_n_l2 vdd vref 0 adc_step wp=4u wn=2u
xstep3 step3_hi step3_lo drive_p_h3 drive_p_l3 drive_n_h3 drive_n_l3 vdd vref 0 adc_step wp=1u wn=0.5u
xstep4 step4_hi step4_lo drive_p_h4 drive_p_l4 drive_n_h4 drive_n_l4 vdd vref 0 adc_step wp=1u wn=0.5u
xstep5 step5_hi step5_lo drive_p_h5 drive_p_l5 drive_n_h5 drive_n_l5 vdd vref 0 adc_step wp=1u wn=0.5u
xstep6 step6_hi step6_lo drive_p_h6 drive_p_l6 drive_n_h6 drive_n_l6 vdd vref 0 adc_step wp=0.5u wn=0.3u
xstep7 step7_hi step7_lo drive_p_h7 drive_p_l7 drive_n_h7 drive_n_l7 vdd vref 0 adc_step wp=0.5u wn=0.3u
xstep8 step8_hi step8_lo drive_p_h8 drive_p_l8 drive_n_h8 drive_n_l8 vdd vref 0 adc_step wp=0.5u wn=0.3u
xstep9 step9_hi step9_lo drive_p_h9 drive_p_l9 drive_n_h9 drive_n_l9 vdd vref 0 adc_step wp=0.5u wn=0.3u
xstep10 step10_hi step10_lo drive_p_h10 drive_n_h10 vref 0 adc_step_h wp=0.5u wn=0.3u
xstep11 step11_hi step11_lo drive_p_h11 drive_n_h11 vref 0 adc_step_h wp=0.5u wn=0.3u

* DELTA DRIVERS
xdpd delta drive_p_dh vref 0 cdac_driver wp=1u wn=0.5u
xind delta_n delta vdd 0 sg13g2_inv_1
xdnd delta_n drive_n_dl vref 0 cdac_driver wp=1u wn=0.5u

* BOTTOM-PLATE PROBES
vprobe_vs_p drive_vs_p vs_p 0
vprobe_vs_n drive_vs_n vs_n 0
vprobe_p_h1 drive_p_h1 p_h1 0
vprobe_p_l1 drive_p_l1 p_l1 0
vprobe_n_h1 drive_n_h1 n_h1 0
vprobe_n_l1 drive_n_l1 n_l1 0
vprobe_p_h2 drive_p_h2 p_h2 0
vprobe_p_l2 drive_p_l2 p_l2 0
vprobe_n_h2 drive_n_h2 n_h2 0
vprobe_n_l2 drive_n_l2 n_l2 0
vprobe_p_h3 drive_p_h3 p_h3 0
vprobe_p_l3 drive_p_l3 p_l3 0
vprobe_n_h3 drive_n_h3 n_h3 0
vprobe_n_l3 drive_n_l3 n_l3 0
vprobe_p_h4 drive_p_h4 p_h4 0
vprobe_p_l4 drive_p_l4 p_l4 0
vprobe_n_h4 drive_n_h4 n_h4 0
vprobe_n_l4 drive_n_l4 n_l4 0
vprobe_p_h5 drive_p_h5 p_h5 0
vprobe_p_l5 drive_p_l5 p_l5 0
vprobe_n_h5 drive_n_h5 n_h5 0
vprobe_n_l5 drive_n_l5 n_l5 0
vprobe_p_h6 drive_p_h6 p_h6 0
vprobe_p_l6 drive_p_l6 p_l6 0
vprobe_n_h6 drive_n_h6 n_h6 0
vprobe_n_l6 drive_n_l6 n_l6 0
vprobe_p_h7 drive_p_h7 p_h7 0
vprobe_p_l7 drive_p_l7 p_l7 0
vprobe_n_h7 drive_n_h7 n_h7 0
vprobe_n_l7 drive_n_l7 n_l7 0
vprobe_p_h8 drive_p_h8 p_h8 0
vprobe_p_l8 drive_p_l8 p_l8 0
vprobe_n_h8 drive_n_h8 n_h8 0
vprobe_n_l8 drive_n_l8 n_l8 0
vprobe_p_h9 drive_p_h9 p_h9 0
vprobe_p_l9 drive_p_l9 p_l9 0
vprobe_n_h9 drive_n_h9 n_h9 0
vprobe_n_l9 drive_n_l9 n_l9 0
vprobe_p_h10 drive_p_h10 p_h10 0
vprobe_n_h10 drive_n_h10 n_h10 0
vprobe_p_h11 drive_p_h11 p_h11 0
vprobe_n_h11 drive_n_h11 n_h11 0
vprobe_p_dh drive_p_dh p_dh 0
vprobe_n_dl drive_n_dl n_dl 0

* ARRAY
xdut top_p top_n vs_p vs_n sample_b vref 0
+ p_h1 p_l1 n_h1 n_l1 p_h2 p_l2 n_h2 n_l2 p_h3 p_l3 n_h3 n_l3 p_h4 p_l4 n_h4 n_l4 p_h5 p_l5 n_h5 n_l5 p_h6 p_l6
+ n_h6 n_l6 p_h7 p_l7 n_h7 n_l7 p_h8 p_l8 n_h8 n_l8 p_h9 p_l9 n_h9 n_l9 p_h10 n_h10 p_h11 n_h11 p_dh n_dl cdac

* TOP-PLATE BIAS
* 1 GOhm to the conversion common mode sets the operating point of the floating tops for the
* small-signal analysis.
vtop cm 0 {vtop}
rbiasp top_p cm 1g
rbiasn top_n cm 1g
itop_p 0 top_p dc 0 ac 0
itop_n 0 top_n dc 0 ac 0

.csparam stop={moved}

.control
* TOP-PLATE LOADS
* 1 A into one top at 1 MHz. The bottom nets are held by their drivers and the grounding switches,
* so each probe carries its capacitor's share of the current.
save v(top_p) i(vprobe_vs_p) i(vprobe_p_h1) i(vprobe_p_l1) i(vprobe_p_h2) i(vprobe_p_l2) i(vprobe_p_h3)
+ i(vprobe_p_l3) i(vprobe_p_h4) i(vprobe_p_l4) i(vprobe_p_h5) i(vprobe_p_l5) i(vprobe_p_h6) i(vprobe_p_l6)
+ i(vprobe_p_h7) i(vprobe_p_l7) i(vprobe_p_h8) i(vprobe_p_l8) i(vprobe_p_h9) i(vprobe_p_l9) i(vprobe_p_h10)
+ i(vprobe_p_h11) i(vprobe_p_dh)
alter itop_p acmag = 1
ac lin 1 1meg 1meg
set wr_vecnames
set wr_singlescale
wrdata cdac_ac_p.txt mag(v(top_p)) mag(i(vprobe_vs_p)) mag(i(vprobe_p_h1)) mag(i(vprobe_p_l1))
+ mag(i(vprobe_p_h2)) mag(i(vprobe_p_l2)) mag(i(vprobe_p_h3)) mag(i(vprobe_p_l3)) mag(i(vprobe_p_h4))
+ mag(i(vprobe_p_l4)) mag(i(vprobe_p_h5)) mag(i(vprobe_p_l5)) mag(i(vprobe_p_h6)) mag(i(vprobe_p_l6))
+ mag(i(vprobe_p_h7)) mag(i(vprobe_p_l7)) mag(i(vprobe_p_h8)) mag(i(vprobe_p_l8)) mag(i(vprobe_p_h9))
+ mag(i(vprobe_p_l9)) mag(i(vprobe_p_h10)) mag(i(vprobe_p_h11)) mag(i(vprobe_p_dh))
alter itop_p acmag = 0
delete all

save v(top_n) i(vprobe_vs_n) i(vprobe_n_h1) i(vprobe_n_l1) i(vprobe_n_h2) i(vprobe_n_l2) i(vprobe_n_h3)
+ i(vprobe_n_l3) i(vprobe_n_h4) i(vprobe_n_l4) i(vprobe_n_h5) i(vprobe_n_l5) i(vprobe_n_h6) i(vprobe_n_l6)
+ i(vprobe_n_h7) i(vprobe_n_l7) i(vprobe_n_h8) i(vprobe_n_l8) i(vprobe_n_h9) i(vprobe_n_l9) i(vprobe_n_h10)
+ i(vprobe_n_h11) i(vprobe_n_dl)
alter itop_n acmag = 1
ac lin 1 1meg 1meg
wrdata cdac_ac_n.txt mag(v(top_n)) mag(i(vprobe_vs_n)) mag(i(vprobe_n_h1)) mag(i(vprobe_n_l1))
+ mag(i(vprobe_n_h2)) mag(i(vprobe_n_l2)) mag(i(vprobe_n_h3)) mag(i(vprobe_n_l3)) mag(i(vprobe_n_h4))
+ mag(i(vprobe_n_l4)) mag(i(vprobe_n_h5)) mag(i(vprobe_n_l5)) mag(i(vprobe_n_h6)) mag(i(vprobe_n_l6))
+ mag(i(vprobe_n_h7)) mag(i(vprobe_n_l7)) mag(i(vprobe_n_h8)) mag(i(vprobe_n_l8)) mag(i(vprobe_n_h9))
+ mag(i(vprobe_n_l9)) mag(i(vprobe_n_h10)) mag(i(vprobe_n_h11)) mag(i(vprobe_n_dl))
alter itop_n acmag = 0
delete all

* HELD LEVELS AND PLATE MOVES
* The bias is lifted for the transient, where it pulled a held full-scale difference by 0.02 LSB
* in 90 ns.
alter rbiasp resistance = 1e15
alter rbiasn resistance = 1e15
save v(top_p) v(top_n) v(srcp) v(srcn) v(sample) v(delta)
+ v(step1_hi) v(step1_lo) v(step2_hi) v(step2_lo) v(step3_hi) v(step3_lo) v(step4_hi) v(step4_lo)
+ v(step5_hi) v(step5_lo) v(step6_hi) v(step6_lo) v(step7_hi) v(step7_lo) v(step8_hi) v(step8_lo)
+ v(step9_hi) v(step9_lo) v(step10_hi) v(step10_lo) v(step11_hi) v(step11_lo)
* The 50 ps step also caps the internal time step. At 0.5 ns delta and the weights came out up to
* 0.17 LSB off, and the reads still moved at the slot ends.
tran 50p $&stop
wrdata cdac_delta.txt v(top_p) v(top_n) v(srcp) v(srcn) v(sample) v(delta)
+ v(step1_hi) v(step1_lo) v(step2_hi) v(step2_lo) v(step3_hi) v(step3_lo) v(step4_hi) v(step4_lo)
+ v(step5_hi) v(step5_lo) v(step6_hi) v(step6_lo) v(step7_hi) v(step7_lo) v(step8_hi) v(step8_lo)
+ v(step9_hi) v(step9_lo) v(step10_hi) v(step10_lo) v(step11_hi) v(step11_lo)
.endc
.end
