* emendduty line gain: pass-one time and Kdl against vctrl, open loop at 0.2 GHz
.param fin=0.2e9 duty=0.5 edge=40p tmeas=5n
.param tp={1/fin}
.csparam vsupply={vdd}
.csparam tstart={tmeas}

vsup vdd 0 {vdd}
vc vctrl 0 pwl(0 {vdd} 3n {vdd} 3.2n 0.35)
ib vdd vbn 20u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u

* the rise of en with ckin high leaves a first request, served with vctrl at
* vdd. done rests near mid-rail while disabled, so the first launch after
* enable only precharges the line, and with a slow ramp that launch is a runt
* that never sets q. vctrl then moves to the step value, and the measured
* cycle finds the line idle.
vsrc src 0 pwl(0 {vdd} 1.5n {vdd} {1.5n + edge} 0 {tmeas} 0 {tmeas + edge} {vdd}
+ {tmeas + duty*tp} {vdd} {tmeas + duty*tp + edge} 0)
rsrc src ckin 200
ven en 0 pwl(0 0 0.5n 0 {0.5n + edge} {vdd})

xpg ckin en done launch1 launch2 q ref fb vdd 0 pulse_gen
xdl launch1 launch2 vctrl vbn done vdd 0 delay_line
xod q ckout vdd 0 out_driver
cout ckout 0 50f
xnext ckout next vdd 0 sg13g2_inv_1
cref ref 0 4f
cfb fb 0 4f

* the small gmin lets the cold operating point converge
.option method=gear reltol=1e-4 gmin=1e-15

.control
set num_threads=1
save v(launch1) v(launch2)
set names = ( "0p35" "0p40" "0p45" "0p50" "0p55" "0p60" "0p65" "0p70" "0p75" "0p80" "0p85" "0p90" "0p95" "1p00" "1p05" "1p10" "1p15" "1p20" "1p25" "1p30" "vdd" )
let vh = vsupply/2
let vsweep = vector(21)
let pass = vector(21)
let count = 0

* one transient a step, pass one of the measured cycle
* crossings are read from the vectors, since a meas that finds nothing voids the run
let n = 0
while n < 21
  let vset = 0.35 + 0.05*n
  if n = 20
    let vset = vsupply
  end
  let last = vset
  if count > 0
    let last = vsweep[count-1]
  end
  if (vset <= vsupply + 1e-6) & ((count = 0) | (vset > last + 1e-3))
    let wave = vector(6)
    let wave[1] = vsupply
    let wave[2] = 3n
    let wave[3] = vsupply
    let wave[4] = 3.2n
    let wave[5] = vset
    alter @vc[pwl] = wave
    tran 2p 14n 0 5p
    let index = vector(length(time))
    let tfall1 = 1e6
    let tfall2 = 1e6

    let hit = (v(launch1) lt vh)*(time gt tstart)
    let first = vecmin(hit*index + (1 - hit)*1e9)
    if first < 1e9
      let s = v(launch1)
      let i = first
      let tfall1 = time[i-1] + (s[i-1] - vh)*(time[i] - time[i-1])/(s[i-1] - s[i])
      let hit = (v(launch2) lt vh)*(time gt tfall1)
      let first = vecmin(hit*index + (1 - hit)*1e9)
      if first < 1e9
        let s = v(launch2)
        let i = first
        let tfall2 = time[i-1] + (s[i-1] - vh)*(time[i] - time[i-1])/(s[i-1] - s[i])
      end
    end

    let vsweep[count] = vset
    let pass[count] = 1e6
    if tfall2 < 1
      let pass[count] = 1e12*(tfall2 - tfall1)
    end
    let label = n + 1
    let value = pass[count]
    echo "pass_$names[$&label]_ps = $&value"
    let count = count + 1
  end
  let n = n + 1
end

* kdl by central differences, one-sided at the ends and next to a failed step
let kdls = vector(21)
let k = 0
while k < count
  let below = k - 1
  let above = k + 1
  if k = 0
    let below = 0
  end
  if k = count - 1
    let above = k
  end
  if pass[below] > 1e5
    let below = k
  end
  if pass[above] > 1e5
    let above = k
  end
  let kdls[k] = 1e6
  if (pass[k] < 1e5) & (above > below)
    let kdls[k] = (pass[below] - pass[above])/(vsweep[above] - vsweep[below])
  end
  let label = 1 + floor((vsweep[k] - 0.35)/0.05 + 0.5)
  if abs(vsweep[k] - 0.35 - 0.05*(label - 1)) > 1e-3
    let label = 21
  end
  let value = kdls[k]
  echo "kdl_$names[$&label]_ps_per_v = $&value"
  let k = k + 1
end

* lock points, where pass one is half the period at 1.6 and 0.4 GHz;
* pass and kdl are interpolated on a log scale between the steps around it
set targets = ( 312.5 1250 )
set freqs = ( "1p6" "0p4" )
let t = 1
while t <= 2
  let goal = $targets[$&t]
  let vlock = 1e6
  let kdllock = 1e6
  let k = 0
  while k < count - 1
    if (pass[k] < 1e5) & (pass[k+1] < 1e5) & (vlock > 1e5)
      if (pass[k] >= goal) & (pass[k+1] <= goal)
        let share = ln(pass[k]/goal)/ln(pass[k]/pass[k+1])
        let vlock = vsweep[k] + share*(vsweep[k+1] - vsweep[k])
        let kdllock = (pass[k] - pass[k+1])/(vsweep[k+1] - vsweep[k])
        if (kdls[k] > 0) & (kdls[k] < 1e5) & (kdls[k+1] > 0) & (kdls[k+1] < 1e5)
          let kdllock = exp(ln(kdls[k]) + share*ln(kdls[k+1]/kdls[k]))
        end
      end
    end
    let k = k + 1
  end
  echo "lock_$freqs[$&t]ghz_v = $&vlock"
  echo "kdl_lock_$freqs[$&t]ghz_ps_per_v = $&kdllock"
  let t = t + 1
end
.endc
.end
