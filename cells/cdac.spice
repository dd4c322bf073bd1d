* UNIT AND ITS BINARY GROUPS
* Every capacitor is built from these, never with m, so that each unit keeps its own mismatch draw.
.subckt cdac_u1 top bottom
xc top bottom cap_cmim w=1.15u l=1.15u    $ smallest square that passes MIM.a and MIM.f, 2.17 fF
.ends cdac_u1
.subckt cdac_u2 top bottom
xa top bottom cdac_u1
xb top bottom cdac_u1
.ends cdac_u2
.subckt cdac_u4 top bottom
xa top bottom cdac_u2
xb top bottom cdac_u2
.ends cdac_u4
.subckt cdac_u8 top bottom
xa top bottom cdac_u4
xb top bottom cdac_u4
.ends cdac_u8
.subckt cdac_u16 top bottom
xa top bottom cdac_u8
xb top bottom cdac_u8
.ends cdac_u16
.subckt cdac_u32 top bottom
xa top bottom cdac_u16
xb top bottom cdac_u16
.ends cdac_u32
.subckt cdac_u64 top bottom
xa top bottom cdac_u32
xb top bottom cdac_u32
.ends cdac_u64
.subckt cdac_u128 top bottom
xa top bottom cdac_u64
xb top bottom cdac_u64
.ends cdac_u128
.subckt cdac_u256 top bottom
xa top bottom cdac_u128
xb top bottom cdac_u128
.ends cdac_u256

.subckt cdac top_p top_n vs_p vs_n sample_b vref vss
+ p_h1 p_l1 n_h1 n_l1 p_h2 p_l2 n_h2 n_l2 p_h3 p_l3 n_h3 n_l3 p_h4 p_l4 n_h4 n_l4 p_h5 p_l5 n_h5 n_l5 p_h6 p_l6
+ n_h6 n_l6 p_h7 p_l7 n_h7 n_l7 p_h8 p_l8 n_h8 n_l8 p_h9 p_l9 n_h9 n_l9 p_h10 n_h10 p_h11 n_h11 p_dh n_dl

* SAMPLING CAPACITORS
xcs_pa top_p vs_p cdac_u256    $ 512 units, set full scale against the DAC sum
xcs_pb top_p vs_p cdac_u256
xcs_na top_n vs_n cdac_u256
xcs_nb top_n vs_n cdac_u256

* TOP-PLATE RESET
xrst_p top_p sample_b vref vref sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ about 1 kOhm, tau 2.5 ns against 187.5 ns of tracking
xrst_n top_n sample_b vref vref sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ same as P side so injection is common mode

* STEP 1, 272 LSB
xcph1a top_p p_h1 cdac_u128    $ 136 units, half of the step
xcph1b top_p p_h1 cdac_u8
xcpl1a top_p p_l1 cdac_u128
xcpl1b top_p p_l1 cdac_u8
xcnh1a top_n n_h1 cdac_u128
xcnh1b top_n n_h1 cdac_u8
xcnl1a top_n n_l1 cdac_u128
xcnl1b top_n n_l1 cdac_u8

* STEP 2, 144 LSB
xcph2a top_p p_h2 cdac_u64    $ 72 units, half of the step
xcph2b top_p p_h2 cdac_u8
xcpl2a top_p p_l2 cdac_u64
xcpl2b top_p p_l2 cdac_u8
xcnh2a top_n n_h2 cdac_u64
xcnh2b top_n n_h2 cdac_u8
xcnl2a top_n n_l2 cdac_u64
xcnl2b top_n n_l2 cdac_u8

* STEP 3, 72 LSB
xcph3a top_p p_h3 cdac_u32    $ 36 units, half of the step
xcph3b top_p p_h3 cdac_u4
xcpl3a top_p p_l3 cdac_u32
xcpl3b top_p p_l3 cdac_u4
xcnh3a top_n n_h3 cdac_u32
xcnh3b top_n n_h3 cdac_u4
xcnl3a top_n n_l3 cdac_u32
xcnl3b top_n n_l3 cdac_u4

* STEP 4, 40 LSB
xcph4a top_p p_h4 cdac_u16    $ 20 units, half of the step
xcph4b top_p p_h4 cdac_u4
xcpl4a top_p p_l4 cdac_u16
xcpl4b top_p p_l4 cdac_u4
xcnh4a top_n n_h4 cdac_u16
xcnh4b top_n n_h4 cdac_u4
xcnl4a top_n n_l4 cdac_u16
xcnl4b top_n n_l4 cdac_u4

* STEP 5, 22 LSB
xcph5a top_p p_h5 cdac_u8    $ 11 units, half of the step
xcph5b top_p p_h5 cdac_u2
xcph5c top_p p_h5 cdac_u1
xcpl5a top_p p_l5 cdac_u8
xcpl5b top_p p_l5 cdac_u2
xcpl5c top_p p_l5 cdac_u1
xcnh5a top_n n_h5 cdac_u8
xcnh5b top_n n_h5 cdac_u2
xcnh5c top_n n_h5 cdac_u1
xcnl5a top_n n_l5 cdac_u8
xcnl5b top_n n_l5 cdac_u2
xcnl5c top_n n_l5 cdac_u1

* STEP 6, 12 LSB
xcph6a top_p p_h6 cdac_u4    $ 6 units, half of the step
xcph6b top_p p_h6 cdac_u2
xcpl6a top_p p_l6 cdac_u4
xcpl6b top_p p_l6 cdac_u2
xcnh6a top_n n_h6 cdac_u4
xcnh6b top_n n_h6 cdac_u2
xcnl6a top_n n_l6 cdac_u4
xcnl6b top_n n_l6 cdac_u2

* STEP 7, 6 LSB
xcph7a top_p p_h7 cdac_u2    $ 3 units, half of the step
xcph7b top_p p_h7 cdac_u1
xcpl7a top_p p_l7 cdac_u2
xcpl7b top_p p_l7 cdac_u1
xcnh7a top_n n_h7 cdac_u2
xcnh7b top_n n_h7 cdac_u1
xcnl7a top_n n_l7 cdac_u2
xcnl7b top_n n_l7 cdac_u1

* STEP 8, 4 LSB
xcph8a top_p p_h8 cdac_u2    $ 2 units, half of the step
xcpl8a top_p p_l8 cdac_u2
xcnh8a top_n n_h8 cdac_u2
xcnl8a top_n n_l8 cdac_u2

* STEP 9, 2 LSB
xcph9a top_p p_h9 cdac_u1    $ 1 units, half of the step
xcpl9a top_p p_l9 cdac_u1
xcnh9a top_n n_h9 cdac_u1
xcnl9a top_n n_l9 cdac_u1

* STEP 10, 1 LSB
xcph10 top_p p_h10 cdac_u1    $ one unit on each side, no L half
xcnh10 top_n n_h10 cdac_u1

* STEP 11, 1 LSB
xcph11 top_p p_h11 cdac_u1    $ one unit on each side, no L half
xcnh11 top_n n_h11 cdac_u1

* DELTA
xcpd top_p p_dh cdac_u16    $ 16 units, falls with delta_a
xcnd top_n n_dl cdac_u16    $ 16 units, rises with delta_a: 32 LSB together
.ends cdac
