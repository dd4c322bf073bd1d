.subckt adc_core vinp vinn clk sample cmp_en delta_a
+ a_hi10 a_hi9 a_hi8 a_hi7 a_hi6 a_hi5 a_hi4 a_hi3 a_hi2 a_hi1 a_hi0
+ a_lo10 a_lo9 a_lo8 a_lo7 a_lo6 a_lo5 a_lo4 a_lo3 a_lo2 a_lo1 a_lo0
+ b_hi10 b_hi9 b_hi8 b_hi7 b_hi6 b_hi5 b_hi4 b_hi3 b_hi2 b_hi1 b_hi0
+ b_lo10 b_lo9 b_lo8 b_lo7 b_lo6 b_lo5 b_lo4 b_lo3 b_lo2 b_lo1 b_lo0
+ dec_a dec_b pd vdd vref vss

* WIRE ESTIMATES
* Until the core is assembled, its long nets carry plain capacitors, because the kit has no wire
* model. Each is an estimated Metal2 length times 0.17 fF/um, the Metal2 figure of the kit's
* OpenROAD platform. clk runs from the clock buffer across both branches to the comparators, sample
* across both branches to the samplers and vbn from the bias to both comparators.
cwire_clk clk vss 50f        $ 300 um
cwire_sample sample vss 34f  $ 200 um
cwire_vbn vbn vss 34f        $ 200 um

* INPUT SAMPLERS
xsp vinp vs_p sample vdd vss sampler
xsn vinn vs_n sample vdd vss sampler
xsb sample_b sample vdd vss sg13g2_inv_2    $ top reset opens one gate after sample falls, ahead of the input switch

* BIAS
xbias vbn pd vref vss bias

* BRANCH A
xa top_pa top_na vs_p vs_n sample_b clk cmp_en dec_a vbn
+ a_hi10 a_hi9 a_hi8 a_hi7 a_hi6 a_hi5 a_hi4 a_hi3 a_hi2 a_hi1 a_hi0
+ a_lo10 a_lo9 a_lo8 a_lo7 a_lo6 a_lo5 a_lo4 a_lo3 a_lo2 a_lo1 a_lo0
+ p_dh_a n_dl_a vdd vref vss adc_branch

* A DELTA
xdpd_a delta_a p_dh_a vref vss cdac_driver wp=1u wn=0.5u    $ 16-unit plate
xind_a delta_a_n delta_a vdd vss sg13g2_inv_1
xdnd_a delta_a_n n_dl_a vref vss cdac_driver wp=1u wn=0.5u

* BRANCH B
xb top_pb top_nb vs_p vs_n sample_b clk cmp_en dec_b vbn
+ b_hi10 b_hi9 b_hi8 b_hi7 b_hi6 b_hi5 b_hi4 b_hi3 b_hi2 b_hi1 b_hi0
+ b_lo10 b_lo9 b_lo8 b_lo7 b_lo6 b_lo5 b_lo4 b_lo3 b_lo2 b_lo1 b_lo0
+ p_dh_b n_dl_b vdd vref vss adc_branch

* B DELTA
* B's delta plates are held at the sampling pattern and load their drivers as A's do.
xdpd_b vss p_dh_b vref vss cdac_driver wp=1u wn=0.5u
xdnd_b vdd n_dl_b vref vss cdac_driver wp=1u wn=0.5u
.ends adc_core

* One branch: CDAC, comparator and the drivers of its eleven steps. Step k is switched by hi(11-k)
* and lo(11-k). The delta plates are driven from outside, because only A switches them.
.subckt adc_branch top_p top_n vs_p vs_n sample_b clk cmp_en dec vbn
+ hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ lo10 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ p_dh n_dl vdd vref vss

* CDAC AND COMPARATOR
xdac top_p top_n vs_p vs_n sample_b vref vss
+ p_h1 p_l1 n_h1 n_l1 p_h2 p_l2 n_h2 n_l2 p_h3 p_l3 n_h3 n_l3 p_h4 p_l4 n_h4 n_l4 p_h5 p_l5 n_h5 n_l5 p_h6 p_l6
+ n_h6 n_l6 p_h7 p_l7 n_h7 n_l7 p_h8 p_l8 n_h8 n_l8 p_h9 p_l9 n_h9 n_l9 p_h10 n_h10 p_h11 n_h11 p_dh n_dl cdac
xcmp top_n top_p clk cmp_en dec vbn vdd vss comparator    $ inp on top_n: a 1 means the input is above the DAC level

* STEPS 1 AND 2
xstep1 hi10 lo10 p_h1 p_l1 n_h1 n_l1 vdd vref vss adc_step wp=4u wn=2u    $ 136 and 72 unit halves, tau under 0.5 ns
xstep2 hi9 lo9 p_h2 p_l2 n_h2 n_l2 vdd vref vss adc_step wp=4u wn=2u

* STEPS 3 TO 5
xstep3 hi8 lo8 p_h3 p_l3 n_h3 n_l3 vdd vref vss adc_step wp=1u wn=0.5u    $ 36 to 11 unit halves
xstep4 hi7 lo7 p_h4 p_l4 n_h4 n_l4 vdd vref vss adc_step wp=1u wn=0.5u
xstep5 hi6 lo6 p_h5 p_l5 n_h5 n_l5 vdd vref vss adc_step wp=1u wn=0.5u

* STEPS 6 TO 11
xstep6 hi5 lo5 p_h6 p_l6 n_h6 n_l6 vdd vref vss adc_step wp=0.5u wn=0.3u    $ 6 units or less
xstep7 hi4 lo4 p_h7 p_l7 n_h7 n_l7 vdd vref vss adc_step wp=0.5u wn=0.3u
xstep8 hi3 lo3 p_h8 p_l8 n_h8 n_l8 vdd vref vss adc_step wp=0.5u wn=0.3u
xstep9 hi2 lo2 p_h9 p_l9 n_h9 n_l9 vdd vref vss adc_step wp=0.5u wn=0.3u
xstep10 hi1 lo1 p_h10 n_h10 vref vss adc_step_h wp=0.5u wn=0.3u
xstep11 hi0 lo0 p_h11 n_h11 vref vss adc_step_h wp=0.5u wn=0.3u
.ends adc_branch

* Drivers of a step with H and L plates on both sides. An L plate takes the complement of its control
* line, made by the smallest kit inverter, and every driver has the size of the P_H driver.
.subckt adc_step hi lo p_h p_l n_h n_l vdd vref vss wp=1u wn=0.5u
xdph lo p_h vref vss cdac_driver wp={wp} wn={wn}
xiph hi_n hi vdd vss sg13g2_inv_1
xdpl hi_n p_l vref vss cdac_driver wp={wp} wn={wn}
xdnh hi n_h vref vss cdac_driver wp={wp} wn={wn}
xinl lo_n lo vdd vss sg13g2_inv_1
xdnl lo_n n_l vref vss cdac_driver wp={wp} wn={wn}
.ends adc_step

* Drivers of a step with one H plate a side (steps 10 and 11)
.subckt adc_step_h hi lo p_h n_h vref vss wp=0.5u wn=0.3u
xdph lo p_h vref vss cdac_driver wp={wp} wn={wn}
xdnh hi n_h vref vss cdac_driver wp={wp} wn={wn}
.ends adc_step_h
