* ============================================================================
* idac_lin_measure.inc    IDAC DNL and INL from the 64 code currents
* ============================================================================
* end-point line
let lsb = (current[63] - current[0]) / 63
let step = current[1,63] - current[0,62]
let dnl = step / lsb - 1
let inl = (current - current[0]) / lsb - vector(64)
wrdata idac_lin.dat dnl vs vector(63)+1 inl vs vector(64)
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let lsb_ua = lsb * 1e6
let zero_ua = current[0] * 1e6

* A nan or inf current makes the mean fail the test, which vecmax alone
* would skip. A missing vector leaves the condition false.
let valid = 0
if (done = 64) and (length(current) = 64) and (abs(mean(current)) lt 1) and (lsb_ua ge 5)
  let valid = 1
end
if valid = 0
  echo "Error: idac_lin: ran $&done of 64 codes, or the currents are no rising ramp"
  quit 1
end

echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "lsb_ua = $&lsb_ua"
echo "zero_ua = $&zero_ua"
