* ============================================================================
* switches_measure.inc    on-resistance of the electrode switches
* ============================================================================
* Each resistance is the switch's drop over the current that its source
* forces: ND from WE to VSS, S_RECM from VCM to RE, S_IDLE from WE to VCM,
* S_REG from RE to VSS.
let i_nd   = @isla[dc]
let i_recm = @islb[dc]
let i_idle = @islc[dc]
let i_reg  = @isld[dc]
let r_nd   = v(awe)/i_nd
let r_recm = (v(vcms)-v(are))/i_recm
let r_idle = (v(bwe)-v(vcms))/i_idle
let r_reg  = v(bre)/i_reg

* A vector that could not be formed is undefined, and the condition false.
let valid = 0
if (i_nd gt 0) and (i_recm gt 0) and (i_idle gt 0) and (i_reg gt 0) and (abs(r_nd) lt 1e9) and (abs(r_recm) lt 1e9) and (abs(r_idle) lt 1e9) and (abs(r_reg) lt 1e9)
  let valid = 1
end
if valid = 0
  echo "Error: switches: a switch node or test current is missing"
  quit 1
end

let r_nd_ohm   = r_nd
let r_recm_ohm = r_recm
let r_idle_ohm = r_idle
let r_reg_ohm  = r_reg
print r_nd_ohm r_recm_ohm r_idle_ohm r_reg_ohm
