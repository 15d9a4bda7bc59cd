latch_offset: trip-point search of kpc_comp for one mismatch sample
* ============================================================================
* latch_offset.sp    comparator trip offset and decision time
* ============================================================================

* ---------------------------------------------------------------------------
* supplies and references
* ---------------------------------------------------------------------------
VVDD  vdd   0 {vdd}
VVDDH vddh  0 {vddh}

VVCM  vcms  0 0.825
RVCM  vcms  vcm 10
VVTH  vths  0 0.845
RVTH  vths  vth 1k
VLCM  lcms  0 {vdd/2}
RLCM  lcms  vlcm 200k
CLCM  vlcm  0 2p

* electrodes, WE = VCM + V_TR + x
RRE   vcm   re  200
VWE   wes   0   dc 0.845
RWE   wes   we  200

* ---------------------------------------------------------------------------
* phases, one sampling period from the sampling phase on
* ---------------------------------------------------------------------------
* CLK falls at 1 us. The run starts from the operating point with the
* top plates in reset and S_S closed.
VRST  rsts  0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
VPHI  phss  0 pwl(0 {vdd} 1.05u {vdd} 1.052u 0)
VS2   s2s   0 pwl(0 0 1.1u 0 1.102u {vdd})
VLAT  lats  0 pwl(0 0 1.3u 0 1.302u {vdd})

RRST  rsts  rsti 100
RPHI  phss  phsi 100
RS2   s2s   s2i  100
RLAT  lats  lati 100

XBRST rstt  rsti vdd 0 sg13g2_buf_1
XBPHI phsl  phsi vdd 0 sg13g2_buf_1
XBS2  s2l   s2i  vdd 0 sg13g2_buf_1
XBLAT latch lati vdd 0 sg13g2_buf_1

XLPHI vddh vdd 0 phsl 0 phis phisb kpc_ls
XLS2  vddh vdd 0 s2l  0 s2   s2b   kpc_ls

* ---------------------------------------------------------------------------
* comparator and its load
* ---------------------------------------------------------------------------
XREF  0 vth vcm vthf vcmf kpc_cref
XDUT  vddh vdd 0 we re vthf vcmf vlcm phis phisb s2 s2b rstt latch trip kpc_comp
XBTR  tripo trip vdd 0 sg13g2_buf_1

.control
set num_threads=1
* The trip point moved by 0.5 mV with the time step at reltol=1e-4.
option reltol=1e-5
save v(vdd) v(trip) v(latch) v(xdut.outa) v(xdut.outb)

* ---------------------------------------------------------------------------
* bisection on x, TRIP read at the sequencer strobe
* ---------------------------------------------------------------------------
* Every run starts from its own operating point, so the SR latch state of
* the previous step does not matter. Vectors live in the const plot.
setplot const
let lo = -25e-3
let hi = 25e-3
let k = 0
let bad = 0
while k < 10
  let mid = (lo + hi) / 2
  let wev = 0.845 + mid
  alter vwe dc = $&wev
  tran 0.5n 1.4u
  let tv = -1
  meas tran tv find v(trip) at=1.4u
  let vh = v(vdd)[0] / 2
  set tvs = "$&tv"
  set vhs = "$&vh"
  setplot const
  destroy all
  let tvc = $tvs
  let vhalf = $vhs
  if tvc < 0
    let bad = 1
  end
  if tvc > vhalf
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let xtrip = (lo + hi) / 2

* ---------------------------------------------------------------------------
* decision time at 1 mV either side of the trip point
* ---------------------------------------------------------------------------
let wev = 0.845 + xtrip - 1e-3
alter vwe dc = $&wev
tran 0.5n 1.4u
let tdb = -1
meas tran tdb trig v(latch) val=$&vhalf rise=1 targ v(xdut.outb) val=$&vhalf rise=1
set tdbs = "$&tdb"
setplot const
destroy all

let wev = 0.845 + xtrip + 1e-3
alter vwe dc = $&wev
tran 0.5n 1.4u
let tda = -1
meas tran tda trig v(latch) val=$&vhalf rise=1 targ v(xdut.outa) val=$&vhalf rise=1
set tdas = "$&tda"
setplot const
destroy all

let tdbc = $tdbs
let tdac = $tdas
if tdbc < 0
  let bad = 1
end
if tdac < 0
  let bad = 1
end
if abs(xtrip) > 24.9e-3
  let bad = 1
end

* no figure is printed when a step failed
if bad = 0
  let offset_mv = xtrip * 1e3
  let t_decide_ns = tdac * 1e9
  if tdbc > tdac
    let t_decide_ns = tdbc * 1e9
  end
  echo "offset_mv = $&offset_mv"
  echo "t_decide_ns = $&t_decide_ns"
else
  echo "latch_offset: a search step failed"
end
.endc
.end
