idac_lin: kpc_idac DNL and INL over all 64 codes
* ============================================================================
* idac_lin.sp    IDAC static linearity at IOUT = 1.1 V
* ============================================================================

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
VVDDH    vddh      0         {vddh}
VVSS     vss       0         0
IREF     iref      vss       10u
RREF     iref      vss       10meg

* ---------------------------------------------------------------------------
* Level-shifted controls, one driver per cell
* ---------------------------------------------------------------------------
VENH     enh_drive   0       {vddh}
VENHB    enhb_drive  0       0
RENH     enh_drive   enh     1k
RENHB    enhb_drive  enhb    1k

VON0     on0_drive   0       0
VON1     on1_drive   0       0
VON2     on2_drive   0       0
VON3     on3_drive   0       0
VON4     on4_drive   0       0
VON5     on5_drive   0       0
VON6     on6_drive   0       0
VONB0    onb0_drive  0       {vddh}
VONB1    onb1_drive  0       {vddh}
VONB2    onb2_drive  0       {vddh}
VONB3    onb3_drive  0       {vddh}
VONB4    onb4_drive  0       {vddh}
VONB5    onb5_drive  0       {vddh}
VONB6    onb6_drive  0       {vddh}
RON0     on0_drive   on0     1k
RON1     on1_drive   on1     1k
RON2     on2_drive   on2     1k
RON3     on3_drive   on3     1k
RON4     on4_drive   on4     1k
RON5     on5_drive   on5     1k
RON6     on6_drive   on6     1k
RONB0    onb0_drive  onb0    1k
RONB1    onb1_drive  onb1    1k
RONB2    onb2_drive  onb2    1k
RONB3    onb3_drive  onb3    1k
RONB4    onb4_drive  onb4    1k
RONB5    onb5_drive  onb5    1k
RONB6    onb6_drive  onb6    1k

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
XIDAC vddh vss iref iout enh enhb on0 on1 on2 on3 on4 on5 on6
+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 kpc_idac

* ---------------------------------------------------------------------------
* Electrode held at mid-compliance
* ---------------------------------------------------------------------------
VHOLD    hold      0         1.1
RHOLD    iout      hold      10
CWE      iout      vss       1p

.save i(vhold)

.control
let high = @vvddh[dc]
let current = vector(64)
let done = 0

* codes 0 to 63
let code = 0
while code lt 64
  let thermometer = floor(code / 16)
  let cell = 0
  while cell lt 7
    if cell lt 4
      let level = floor(code / 2 ^ cell) - 2 * floor(code / 2 ^ (cell + 1))
    else
      let level = (cell - 4) lt thermometer
    end
    let on_level = high * level
    let off_level = high * (1 - level)
    alter von$&cell dc = on_level
    alter vonb$&cell dc = off_level
    let cell = cell + 1
  end
  op
  let current[code] = i(vhold)
  let done = done + 1
  destroy all
  let code = code + 1
end

* end-point line
let lsb = (current[63] - current[0]) / 63
let step = current[1,63] - current[0,62]
let dnl = step / lsb - 1
let inl = (current - current[0]) / lsb - vector(64)
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let lsb_ua = lsb * 1e6
let zero_ua = current[0] * 1e6

if (done lt 64) or (lsb_ua lt 5)
  echo "Error: idac_lin ran $&done of 64 codes"
else
  echo "dnl_lsb = $&dnl_lsb"
  echo "inl_lsb = $&inl_lsb"
  echo "lsb_ua = $&lsb_ua"
  echo "zero_ua = $&zero_ua"
end
.endc

.end
