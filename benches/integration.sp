bidbranch ADC: idle current with EN low, then the input kick at a tracking start
.include $ROOT/benches/converter.inc

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref vref 0 {vref}

* CLOCK, RESET AND MODE
* EN stays low for the first microsecond with CLK running, which is the first idle window. It rises
* between clock edges at 1010 ns, so tracking starts at 1062.5 ns, the first sampling edge is at
* 1250 ns and the tracking start after that conversion, the one with the DAC kick, is at 2062.5 ns.
* EN falls again at 2300 ns, after the second sampling edge, so the second conversion completes and
* the macro idles from about 3070 ns with its top plates left where that conversion put them. That
* second idle window is the one that an integrator meets after conversions stop.
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
ven en 0 pwl(0 0 1010n 0 1010.1n {vdd} 2300n {vdd} 2300.1n 0)
vstart start 0 {vdd}
vtest test 0 0
vscan test_scan 0 0

* INPUT
* 95% of full scale puts VINP near VREF, where the kick is largest. The sense sources carry the
* current that the source delivers to each pin. Late in the tracking phase after the kick, the input
* steps toward mid-scale by vstep on each pin, and the charge that each pin then takes gives its
* tracking capacitance.
.param lsb={vref/512} level=484.6 vstep=50m tstep=2150n
vsrcp srcp 0 pwl(0 {vref/2+level*lsb/2} {tstep} {vref/2+level*lsb/2} {tstep+1n} {vref/2+level*lsb/2-vstep})
vsrcn srcn 0 pwl(0 {vref/2-level*lsb/2} {tstep} {vref/2-level*lsb/2} {tstep+1n} {vref/2-level*lsb/2+vstep})
rsrcp srcp sensep 100
rsrcn srcn sensen 100
vsensep sensep vinp 0
vsensen sensen vinn 0

.csparam supply={vdd} reference={vref} pin_lsb={lsb/2} step_at={tstep} step_volts={vstep}
.tran 0.25n 3800n
.save i(vdd) i(vref) i(vsensep) i(vsensen) v(srcp) v(srcn) v(vinp) v(vinn) v(sample) v(xcore.vs_p) v(xcore.vs_n)

.control
run

* IDLE CURRENTS
* The first 400 ns carry the start-up from the operating point. Two halves of the rest show that the
* currents have settled.
meas tran vdd_early avg i(vdd) from=400n to=700n
meas tran vdd_late avg i(vdd) from=700n to=1000n
meas tran vref_early avg i(vref) from=400n to=700n
meas tran vref_late avg i(vref) from=700n to=1000n
meas tran sample_idle max v(sample) from=150n to=1000n
let idle_vdd_ua = -1e6*(vdd_early + vdd_late)/2
let idle_vref_ua = -1e6*(vref_early + vref_late)/2
let idle_drift_ua = 1e6*abs(vdd_late - vdd_early) + 1e6*abs(vref_late - vref_early)
let idle_uw = idle_vdd_ua*supply + idle_vref_ua*reference
echo "idle_vdd_ua = $&idle_vdd_ua"
echo "idle_vref_ua = $&idle_vref_ua"
echo "idle_uw = $&idle_uw"
echo "idle_drift_ua = $&idle_drift_ua"
if sample_idle > supply/2
  echo "error: sample rose while EN was low"
  quit 1
end

* IDLE CURRENTS AFTER A CONVERSION
* The top plates float while idle. Before any conversion the operating point leaves them at about
* 0.25 V, where the first preamplifier's tail is in triode, so this window reads the higher current.
meas tran after_vdd_early avg i(vdd) from=3200n to=3500n
meas tran after_vdd_late avg i(vdd) from=3500n to=3800n
meas tran after_vref avg i(vref) from=3200n to=3800n
meas tran sample_after max v(sample) from=3150n to=3800n
let idle_after_vdd_ua = -1e6*(after_vdd_early + after_vdd_late)/2
let idle_after_vref_ua = -1e6*after_vref
let idle_after_drift_ua = 1e6*abs(after_vdd_late - after_vdd_early)
let idle_after_uw = idle_after_vdd_ua*supply + idle_after_vref_ua*reference
echo "idle_after_vdd_ua = $&idle_after_vdd_ua"
echo "idle_after_vref_ua = $&idle_after_vref_ua"
echo "idle_after_uw = $&idle_after_uw"
echo "idle_after_drift_ua = $&idle_after_drift_ua"
if sample_after > supply/2
  echo "error: sample rose after EN fell"
  quit 1
end

* TRACKING START AFTER A CONVERSION
let half = supply/2
meas tran track_start when v(sample)=$&half rise=2
meas tran sampling_edge when v(sample)=$&half fall=2
let before = track_start - 1n
let kick_end = track_start + 20n
meas tran vinp_before find v(vinp) at=$&before
meas tran vinn_before find v(vinn) at=$&before
meas tran vsp_before find v(xcore.vs_p) at=$&before
meas tran vsn_before find v(xcore.vs_n) at=$&before
meas tran vinp_min min v(vinp) from=$&track_start to=$&kick_end
meas tran vinn_min min v(vinn) from=$&track_start to=$&kick_end
* The pins draw a current while tracking, so the mean current of the 30 ns before the step is taken
* off its charge. The same mean 30 ns earlier, and in the hold phase of the first conversion, show
* whether that current is steady.
let step_before = step_at - 1n
let step_end = step_at + 60n
let baseline_start = step_at - 31n
let earlier_start = step_at - 61n
let earlier_end = step_at - 31n
meas tran leak_p avg i(vsensep) from=$&baseline_start to=$&step_before
meas tran leak_n avg i(vsensen) from=$&baseline_start to=$&step_before
meas tran leak_earlier_p avg i(vsensep) from=$&earlier_start to=$&earlier_end
meas tran leak_earlier_n avg i(vsensen) from=$&earlier_start to=$&earlier_end
meas tran hold_p avg i(vsensep) from=1500n to=2000n
meas tran hold_n avg i(vsensen) from=1500n to=2000n
meas tran step_charge_p integ i(vsensep) from=$&step_before to=$&step_end
meas tran step_charge_n integ i(vsensen) from=$&step_before to=$&step_end
meas tran source_p find v(srcp) at=$&sampling_edge
meas tran source_n find v(srcn) at=$&sampling_edge
meas tran vinp_held find v(vinp) at=$&sampling_edge
meas tran vinn_held find v(vinn) at=$&sampling_edge
meas tran charge_p integ i(vsensep) from=$&before to=$&step_before
meas tran charge_n integ i(vsensen) from=$&before to=$&step_before

* SETTLING OF VINP
* The time from the tracking start until VINP is back within a quarter of an LSB of a pin (a
* differential LSB is two pin LSB) of its source. The search starts at the kick, which comes when
* the grounding switch lets go, up to 2.2 ns after the tracking start, because the pin can wander by
* a quarter LSB before it.
let settle_level = vinp_before - pin_lsb/4
let kick_level = vinp_before - 10*pin_lsb
meas tran kick_at when v(vinp)=$&kick_level fall=1 from=$&track_start
meas tran settled_at when v(vinp)=$&settle_level rise=1 from=$&kick_at

let track_ns = (sampling_edge - track_start)*1e9
let track_start_ns = track_start*1e9
let kick_p_v = vinp_before - vinp_min
let kick_n_v = vinn_before - vinn_min
let settle_p_ns = (settled_at - track_start)*1e9
let residue_p_lsb = (vinp_held - source_p)/pin_lsb
let residue_n_lsb = (vinn_held - source_n)/pin_lsb
let pin_cap_p_pf = -1e12*(step_charge_p - leak_p*(step_end - step_before))/step_volts
let pin_cap_n_pf = 1e12*(step_charge_n - leak_n*(step_end - step_before))/step_volts
let leak_p_na = 1e9*leak_p
let leak_n_na = 1e9*leak_n
let leak_earlier_p_na = 1e9*leak_earlier_p
let leak_earlier_n_na = 1e9*leak_earlier_n
let hold_p_na = 1e9*hold_p
let hold_n_na = 1e9*hold_n
let charge_p_pc = charge_p*1e12
let charge_n_pc = charge_n*1e12
echo "track_start_ns = $&track_start_ns"
echo "track_ns = $&track_ns"
echo "vinp_before_v = $&vinp_before"
echo "vinp_min_v = $&vinp_min"
echo "vinn_before_v = $&vinn_before"
echo "vinn_min_v = $&vinn_min"
echo "vs_p_before_v = $&vsp_before"
echo "vs_n_before_v = $&vsn_before"
echo "kick_p_v = $&kick_p_v"
echo "kick_n_v = $&kick_n_v"
echo "settle_p_ns = $&settle_p_ns"
echo "residue_p_lsb = $&residue_p_lsb"
echo "residue_n_lsb = $&residue_n_lsb"
echo "charge_p_pc = $&charge_p_pc"
echo "charge_n_pc = $&charge_n_pc"
echo "pin_cap_p_pf = $&pin_cap_p_pf"
echo "leak_p_na = $&leak_p_na"
echo "leak_n_na = $&leak_n_na"
echo "leak_earlier_p_na = $&leak_earlier_p_na"
echo "leak_earlier_n_na = $&leak_earlier_n_na"
echo "hold_p_na = $&hold_p_na"
echo "hold_n_na = $&hold_n_na"
echo "pin_cap_n_pf = $&pin_cap_n_pf"
.endc
.end
