.subckt bias vbn pd vref vss
* One poly resistor from VREF into a diode NMOS gives the preamp tail reference. The resistor is PPD
* poly like the preamp loads, so the load drop tracks the bias current.

* REFERENCE
xrbias vref_on vbn vss rppd w=0.5u l=70u b=7                                                   ; about 300 kOhm, 2.4 uA from VREF
xmdiode vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; same unit as the preamp tail, strong inversion for matching
cwire_vbn vbn vss 5f

* POWER-DOWN
* pd comes from the controller at VDD level. High, it opens the resistor's path from VREF and pulls
* vbn to VSS, which turns every preamp tail off. The cut PMOS's gate then sits 0.2 V above its source.
xmcut vref_on pd vref vref sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; Vgs = -1.0 V when on, its drop a small part of the resistor's
xmoff vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; discharges the tail gates in power-down, small so that it leaks little
.ends bias
