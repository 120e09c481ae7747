* emendduty half-delay paths: vctrl trimmed until the two passes fill the period, then the duty error
.param vdd=1.2 fin=1.6e9
.param tp={1/fin} edge=50p

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 {0.3*tp} 0 {0.3*tp + edge} {vdd})
ib vdd ibias 20u
vsrc src 0 pulse(0 {vdd} 0 {edge} {edge} {0.25*tp - edge} {tp})
rsrc src ckin 200

* half paths, latch and driver; the pump cell only supplies vbn here
xpg ckin en en done q launch ref fb vdd 0 pulse_gen
xdl launch vctrl vbn done vdd 0 delay_line
xod q ckout vdd 0 out_driver
xcp 0 vdd 0 vdd en ibias vbn vbp nc vdd 0 charge_pump
vc vctrl 0 0.6
cload ckout 0 50f
xnext ckout next vdd 0 sg13g2_inv_1
cref ref 0 5f
cfb fb 0 5f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(ref) v(fb) v(ckout) v(vdd)
let lo = 0.2
let hi = v(vdd)[0]
let n = 0
let ok = 0
* bisection on the offset of the seventh fb from the ref it pairs with
while n < 14
  let mid = (lo + hi)/2
  alter vc $&mid
  tran 2p 9.5n 0 20p
  let vh = v(vdd)[0]/2
  meas tran tref when v(ref)=$&vh rise=7
  meas tran tfb when v(fb)=$&vh rise=7
  if tfb > tref
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
meas tran tr1 when v(ckout)=$&vh rise=10
meas tran tf1 when v(ckout)=$&vh fall=10
meas tran tr2 when v(ckout)=$&vh rise=11
let thigh = tf1 - tr1
let tlow = tr2 - tf1
let err = 100*(thigh - tlow)/(2*(tr2 - tr1))
echo "vtrim_v = $&mid"
echo "duty_err_pct = $&err"
.endc
.end
