.subckt sampler vin vs sample vdd vss

* TURN-OFF DELAY
* The input switch must open after the top-plate reset, which sits one kit inverter behind sample.
* Three long-channel inverters give it 0.33 ns at the fast corner and 0.41 ns at typical.
xmd1p s1 sample vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; long channel for delay
xmd1n s1 sample vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; long channel for delay
xmd2p s2 s1 vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; long channel for delay
xmd2n s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u            ; long channel for delay
xmd3p sdb s2 vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; long channel for delay
xmd3n sdb s2 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u           ; long channel for delay

* NON-OVERLAP
* trk = NOR(sdb, ground) and ground = NOR(sample_late, delayed trk), so the input and grounding switches never conduct together.
xmtpa trk_m sdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; series pair, doubled
xmtpb trk ground trk_m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; series pair, doubled
xmtna trk sdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; half the series PMOS, balanced edges
xmtnb trk ground vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; half the series PMOS, balanced edges
xmtbp trkb trk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; drives the 4u gate pull-down
xmtbn trkb trk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; half the PMOS, balanced edges
xmk1p trk1 trk vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; long channel, grounds vs 0.2 ns after the switch opens
xmk1n trk1 trk vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; long channel, grounds vs 0.2 ns after the switch opens
xmk2p trkd trk1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long channel, grounds vs 0.2 ns after the switch opens
xmk2n trkd trk1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; long channel, grounds vs 0.2 ns after the switch opens

* GROUND RELEASE DELAY
* At each tracking start the controller returns both DACs to the sampling pattern on the same edge.
* The grounding switch is held for 1.4 to 2.2 ns more, so that the DAC kick through Cs lands on it and not
* on a floating vs, which dipped to -0.44 V and dragged the input and the boost below VSS. The delay
* is a chain of inverters: an RC ramp into one gate stopped ngspice with "timestep too small".
xmlap late_a sample vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long channel for delay
xmlan late_a sample vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; long channel for delay
xmlbp late_c late_a vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long channel for delay
xmlbn late_c late_a vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; long channel for delay
xclate_a late_a vss cap_cmim w=2.6u l=2.6u                                                          ; about 10 fF, holds late_a against the channel charge of its long drivers
xclate_c late_c vss cap_cmim w=2.6u l=2.6u                                                          ; about 10 fF, the same for late_c
xmlip late_b late_c vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; sharpens the slow edge of the chain
xmlin late_b late_c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; sharpens the slow edge of the chain
* sample_late = AND(sample, delayed sample): late on a rising edge, prompt on the sampling edge.
xmspa slate_m s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; series pair, doubled
xmspb sample_late late_b slate_m vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, doubled
xmsna sample_late s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half the series PMOS, balanced edges
xmsnb sample_late late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the series PMOS, balanced edges

* ground = NOR(sample_late, trkd). The trkd device sits at the top of the stack, so the falling ground
* output does not couple into the weak trkd node, which it kicked 0.33 V below VSS.
xmgpa ground_m trkd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; series pair, drives the grounding switch
xmgpb ground sample_late ground_m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, drives the grounding switch
xmgna ground sample_late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; releases the grounding switch at a tracking start
xmgnb ground trkd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; minimum, xmgna pulls ground down first

* BOOTSTRAP
xcboot ct cb cap_cmim w=22u l=22u                                                                   ; about 0.75 pF, ten times the gate load it drives
xmchg ct g vdd ct sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                 ; recharges cboot to VDD while holding, well on ct
xmcbg cb cb_hold vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; grounds the cboot bottom plate while holding

* cb_hold = NAND(trk, trkd) keeps cb grounded until the switch gate is on its way up. Released
* together with xmtop, the floating pair of plates followed the charge drawn by the gate and took cb
* and gp 0.37 V below VSS.
xmchpa cb_hold trk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; grounds cb promptly at the sampling edge
xmchpb cb_hold trkd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; minimum, trkd falls after trk
xmchna cb_hold trk chold_m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; series pair, doubled
xmchnb chold_m trkd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; series pair, doubled
xmcbin cb g vin vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u               ; lifts the cboot bottom plate to vin while tracking
xmtop g gp ct ct sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                  ; connects cboot to the switch gate, well on ct
xmgpu gp trk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; holds xmtop off while holding
xmgpk gp trk cb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; starts xmtop while cb is still low
xmgpf gp g cb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; keeps gp at vin, so xmtop sees no more than VDD
* The cascode's drain sits on the boosted gate, so it is drawn in an isolated p-well with its body on
* its source. With the body on VSS its drain junction took 2.26 V against the kit's 1.6 V.
xmoff1 g vdd g_m g_m sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; cascode, keeps the boosted gate off xmoff2
* The isolation junction stands as its capacitance, because the sign-off LVS has no isolbox device to
* match the kit's diode model against.
cjiso_off1 g_m vdd 50f                                                                              ; p-well to n-well of a 10u x 8u box at 0.3 V reverse, from the kit's isolbox model
xmoff2 g_m trkb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; pulls the switch gate down

* SWITCHES
xmsw vs g vin vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1p ad=3.4p ps=12.04u pd=1.36u                  ; about 60 Ohm, tracking tau 0.4 ns with the source
xmgnd vs ground vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=9.36u pd=0.68u              ; about 150 Ohm, holds vs within 0.15 V of VSS through the DAC kick at a tracking start

* ESTIMATED WIRING
cwire_g g vss 5f
cwire_ct ct vss 5f
cwire_cb cb vss 5f
.ends sampler
