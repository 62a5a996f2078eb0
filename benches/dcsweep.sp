* Op-amp output swing from its open-loop gain along OUT
.param vdd=1.2 ibias_scale=1.0

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
ireference vdd ibias {5u*ibias_scale}

* SERVO ON INN
* The servo holds OUT at the set point with a gain of 1e4 and keeps INN within 0.3 V of INP.
vinp inp 0 {vdd-0.4}
vset set 0 0.6
bservo inn 0 v = v(inp) + 0.3*tanh((v(out) - v(set))*1e4/0.3)
xdut vdd 0 inp inn out ibias opamp
cload out 0 1p

.control
set num_threads=1

* SWEEP OF THE SET POINT
* The gain comes from steps of vid of a microvolt or two, which the default reltol leaves noisy enough
* to move the swing of a plain two-stage op-amp by 1.7 mV. At 1e-6 it holds to a few microvolts.
option reltol=1e-6
let top = @vsupply[dc] - 0.01
dc vset 0.01 $&top 5m

let vout = v(out)
let vid = v(inp) - v(inn)
let held = abs(v(out) - v(set)) lt 1m
let count = length(vout)
let known = vector(count)*0
let gain_db = vector(count)*0

* GAIN BY CENTRAL DIFFERENCE
* Only where the servo holds OUT at all three points, so the two ends of the sweep stay unknown.
let index = 1
while index < count - 1
  let input_change = vid[index+1] - vid[index-1]
  if held[index-1] and held[index] and held[index+1] and input_change > 0
    let gain_db[index] = db((vout[index+1] - vout[index-1])/input_change)
    let known[index] = 1
  end
  let index = index + 1
end

* PEAK
let peak = -1
let index = 0
while index < count
  if known[index]
    if peak < 0
      let peak = index
    else
      if gain_db[index] > gain_db[peak]
        let peak = index
      end
    end
  end
  let index = index + 1
end

if peak < 0
  echo "Error: the servo holds OUT at no point of the sweep"
else

  * BAND AROUND THE PEAK
  let level = gain_db[peak] - 6
  let lower = peak
  while known[lower-1] and gain_db[lower-1] >= level
    let lower = lower - 1
  end
  let upper = peak
  while known[upper+1] and gain_db[upper+1] >= level
    let upper = upper + 1
  end

  * EDGES BY INTERPOLATION
  if known[lower-1] and known[upper+1]
    let below = lower - 1
    let above = upper + 1
    let edge_low = vout[below] + (level - gain_db[below])*(vout[lower] - vout[below])/(gain_db[lower] - gain_db[below])
    let edge_high = vout[upper] + (level - gain_db[upper])*(vout[above] - vout[upper])/(gain_db[above] - gain_db[upper])
    let swing_vpp = edge_high - edge_low
    print swing_vpp
  else
    echo "Error: the gain stays within 6 dB of its peak up to the end of the sweep or to where the servo loses OUT"
  end
end
.endc
