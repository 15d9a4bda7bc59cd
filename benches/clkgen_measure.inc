* ============================================================================
* clkgen_measure.inc    phase delays, non-overlap and timer figures
* ============================================================================
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran t_phis   trig v(ck) val=$&half fall=2 targ v(phisc) val=$&half fall=2
meas tran t_s2     trig v(ck) val=$&half fall=2 targ v(s2) val=$&half rise=2
meas tran t_latch  trig v(ck) val=$&half fall=2 targ v(latch) val=$&half rise=2
meas tran t_strobe trig v(ck) val=$&half fall=2 targ v(strobe) val=$&half rise=2
meas tran t_drive  trig v(ck) val=$&half fall=2 targ v(ndon) val=$&half rise=2
meas tran t_ndoff  trig v(ck) val=$&half rise=3 targ v(ndon) val=$&half fall=2
meas tran t_phon   trig v(ck) val=$&half rise=3 targ v(phisc) val=$&half rise=3
meas tran t_phsh   trig v(ck) val=$&half fall=2 targ v(phishc) val=$&half fall=2
meas tran t_lin    trig v(ck) val=$&half fall=2 targ v(linonc) val=$&half rise=2
meas tran t_linoff trig v(ck) val=$&half rise=3 targ v(linonc) val=$&half fall=2
meas tran t_shon   trig v(ck) val=$&half rise=3 targ v(phishc) val=$&half rise=3
meas tran t_last   when v(ck)={vdd/2} fall=3
meas tran t_lost   when v(clklost)=$&half rise=1 td=$&t_last

* the flag from the second rising edge to the last edge, while CLK runs
meas tran t_run    when v(ck)={vdd/2} rise=2
meas tran lost_peak max v(clklost) from=$&t_run to=$&t_last

* timer recharge levels (TA at the end of a high phase, TB at the end of a low
* phase) and the NAND threshold on TA once the clock has stopped low
meas tran t_rise   when v(ck)={vdd/2} rise=3
meas tran v_rise   find v(xc.tmra) at=$&t_last
meas tran v_fall   find v(xc.tmrb) at=$&t_rise
meas tran v_trip   find v(xc.tmra) when v(xc.lost)=$&half rise=1 td=$&t_last

* A measure that failed leaves the sum undefined and the condition false.
let valid = 0
let delays = t_phis + t_s2 + t_latch + t_strobe + t_drive + t_ndoff + t_phon + t_phsh + t_lin + t_linoff + t_shon
if (abs(delays) ge 0) and (t_lost gt t_last) and (v_rise + v_fall + v_trip ge 0) and (t_run lt t_last) and (lost_peak ge -1)
  let valid = 1
end
if valid = 0
  echo "Error: clkgen: a phase edge or a timer level was not found"
  quit 1
end

let phis_ns = t_phis*1e9
let s2_ns = t_s2*1e9
let latch_ns = t_latch*1e9
let strobe_ns = t_strobe*1e9
let drive_ns = t_drive*1e9
let lin_ns = t_lin*1e9
let nonoverlap_ns = min(min(t_s2 - t_phis, t_phon - t_ndoff), min(t_lin - t_phsh, t_shon - t_linoff))*1e9
let lost_us = (t_lost - t_last)*1e6
let vdd_final = v(vdd)[length(v(vdd))-1]
let recharge_rise_pct = 100*v_rise/vdd_final
let recharge_fall_pct = 100*v_fall/vdd_final
let trip_pct = 100*v_trip/vdd_final
let lost_running_pct = 100*lost_peak/vdd_final
print phis_ns s2_ns latch_ns strobe_ns drive_ns lin_ns nonoverlap_ns lost_us
print recharge_rise_pct recharge_fall_pct trip_pct lost_running_pct
