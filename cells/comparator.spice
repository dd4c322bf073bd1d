.subckt comparator inp inn clk cmp_en dec vbn vdd vss

* PREAMPLIFIER, FIRST STAGE
* Two stages with a small load drop each, because one stage of gain 8 needs a drop that leaves the
* input pair in triode at ff, 85 C, 1.08 V, where the converter's top plates sit at 0.80 V.
xmtail1a tail1 vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; one of four bias-diode units, 20 uA in all
xmtail1b tail1 vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; one of four bias-diode units, 20 uA in all
xmtail1c tail1 vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; one of four bias-diode units, 20 uA in all
xmtail1d tail1 vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; one of four bias-diode units, 20 uA in all
xmin1p mid1m inp tail1 vss sg13_lv_nmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u    ; 96 um2 for 0.56 mV sigma, weak inversion
xmin1n mid1p inn tail1 vss sg13_lv_nmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u    ; 96 um2 for 0.56 mV sigma, weak inversion
xrload1m vdd mid1m vss rppd w=1u l=8u b=9                                                       ; about 25 kOhm, 0.25 V drop, 1u wide for matching
xrload1p vdd mid1p vss rppd w=1u l=8u b=9                                                       ; about 25 kOhm, 0.25 V drop, 1u wide for matching

* PREAMPLIFIER, SECOND STAGE
xmtail2a tail2 vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; one of two bias-diode units, 10 uA in all
xmtail2b tail2 vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; one of two bias-diode units, 10 uA in all
xmin2p outm mid1p tail2 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u      ; offset divided by the first stage gain, small to load mid1 lightly
xmin2n outp mid1m tail2 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u      ; offset divided by the first stage gain, small to load mid1 lightly
xrloadm vdd outm vss rppd w=0.5u l=8u b=9                                                       ; about 52 kOhm, 0.26 V drop at 5 uA
xrloadp vdd outp vss rppd w=0.5u l=8u b=9                                                       ; about 52 kOhm, 0.26 V drop at 5 uA

* CLOCK GATE
xmenp en_b cmp_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; small, enable is static during a conversion
xmenn en_b cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; small, enable is static during a conversion
xmnorpa norpa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; series pair, doubled
xmnorpb eval_raw en_b norpa vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, doubled
xmnorna eval_raw clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; light load, one inverter
xmnornb eval_raw en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light load, one inverter
xmbufap eval_b eval_raw vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; taper into the last stage
xmbufan eval_b eval_raw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; taper into the last stage
xmbufbp eval eval_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      ; drives the latch tail and four resets
xmbufbn eval eval_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    ; drives the latch tail and four resets

* STRONGARM LATCH
xlatchin dim dip outp outm eval vss comparator_latch_input
xmxnm latm latp dim vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; twice minimum L for offset
xmxnp latp latm dip vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; twice minimum L for offset
xmxpm latm latp vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; twice minimum L for offset
xmxpp latp latm vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; twice minimum L for offset
xmrstm latm eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; resets within the 31 ns high phase
xmrstp latp eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; resets within the 31 ns high phase
xmrstdm dim eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; inner node reset, avoids memory
xmrstdp dip eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; inner node reset, avoids memory

* SR LATCH
* Inverters isolate the StrongARM outputs from the NOR pair. The NOR input load depends on the held
* state, and loaded directly it acted as a memory of the last decision larger than 1 mV.
xmsetmp setm latm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; small, same load on both latch outputs
xmsetmn setm latm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; small, same load on both latch outputs
xmsetpp setp latp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; small, same load on both latch outputs
xmsetpn setp latp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; small, same load on both latch outputs
xmqbpa qbs setm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; series pair, doubled
xmqbpb qb q qbs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; series pair, doubled
xmqbna qb setm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; minimum, parallel pull-down
xmqbnb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; minimum, parallel pull-down
xmqpa qs setp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; series pair, doubled
xmqpb q qb qs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; series pair, doubled
xmqna q setp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; minimum, parallel pull-down
xmqnb q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; minimum, parallel pull-down

* OUTPUT DRIVER
xmoutp dec qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; drives one kit cell input and its wire
xmoutn dec qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; drives one kit cell input and its wire
xmdummyp qdummy q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; loads q as the driver loads qb
xmdummyn qdummy q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; loads q as the driver loads qb
.ends comparator

* The latch input stage is a subcircuit of its own so that the noise bench uses the same devices.
.subckt comparator_latch_input dim dip outp outm eval vss
xmltail ltail eval vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; strong tail, fast decision
xmlinp dim outp ltail vss sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; area for offset, divided by the preamp gain
xmlinn dip outm ltail vss sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; area for offset, divided by the preamp gain
.ends comparator_latch_input
