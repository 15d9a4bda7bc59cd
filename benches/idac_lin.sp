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
* Level-shifted controls, one kpc_ls per cell as in the channel
* ---------------------------------------------------------------------------
* The 1.2 V inputs are stepped by the .control loop; VDD is steady, so the
* shifters' clear is held off.
VVDD     vdd       0         {vdd}
VEN      en_in     0         {vdd}
XLSEN vddh vdd vss en_in vss enh enhb kpc_ls
VON0     in0       0         0
VON1     in1       0         0
VON2     in2       0         0
VON3     in3       0         0
VON4     in4       0         0
VON5     in5       0         0
VON6     in6       0         0
XLS0 vddh vdd vss in0 vss on0 onb0 kpc_ls
XLS1 vddh vdd vss in1 vss on1 onb1 kpc_ls
XLS2 vddh vdd vss in2 vss on2 onb2 kpc_ls
XLS3 vddh vdd vss in3 vss on3 onb3 kpc_ls
XLS4 vddh vdd vss in4 vss on4 onb4 kpc_ls
XLS5 vddh vdd vss in5 vss on5 onb5 kpc_ls
XLS6 vddh vdd vss in6 vss on6 onb6 kpc_ls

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
let high = @vvdd[dc]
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
    alter von$&cell dc = on_level
    let cell = cell + 1
  end
  op
  let current[code] = i(vhold)
  let done = done + 1
  destroy all
  let code = code + 1
end

.include idac_lin_measure.inc
.endc

.end
