* Op-amp open-loop gain, unity-gain frequency, phase margin and power
.param vdd=1.2 ibias_scale=1.0
.param below_vdd=0.4

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
ireference vdd ibias {5u*ibias_scale}

* LOOP CLOSED AT DC ONLY
vinp inp 0 dc {vdd-below_vdd} ac 1
xdut vdd 0 inp inn out ibias opamp
rloop out inn 1g
cloop inn 0 1
cload out 0 1p

.control
set num_threads=1

* LEVELS AND RESULTS
* Vectors made before the first analysis sit in the constants plot, so they last through every reset.
compose depths values 0.4 0.5 0.2
let depth = 0
let gains = vector(3)
let frequencies = vector(3)
let margins = vector(3)
let filled = vector(3)*0
let position = 0

* POWER AT VCM
op
let power_uw = -v(vdd)*i(vsupply)*1e6
print power_uw

* EACH INPUT LEVEL
* A meas that finds nothing leaves its name undefined in this level's plot, so no earlier level's value is taken.
foreach level vcm low high
  let depth = depths[position]
  alterparam below_vdd = $&depth
  reset
  ac dec 50 1 10g
  let phase = cph(v(out))*180/pi
  meas ac gain_at_1hz find vdb(out) at=1
  meas ac crossing_hz when vdb(out)=0
  meas ac phase_at_crossing find phase when vdb(out)=0

  let gain_db_$level = gain_at_1hz
  let ugf_mhz_$level = crossing_hz/1e6
  let pm_deg_$level = 180 + phase_at_crossing
  print gain_db_$level
  print ugf_mhz_$level
  print pm_deg_$level

  let gains[position] = gain_at_1hz
  let frequencies[position] = crossing_hz/1e6
  let margins[position] = 180 + phase_at_crossing
  let filled[position] = 1 + 0*(gain_at_1hz + crossing_hz + phase_at_crossing)
  let position = position + 1
end

* WORST OF THE THREE
* A level stays unfilled when any of its meas found nothing, and then no worst is printed. The failed meas
* already fails the run, and signoff reads it as the circuit's miss, so this note is no error line.
if vecmin(filled) < 1
  echo "No worst of the three input levels, since one has no gain, crossing or phase"
else
  let gain_db = vecmin(gains)
  let ugf_mhz = vecmin(frequencies)
  let pm_deg = vecmin(margins)
  print gain_db
  print ugf_mhz
  print pm_deg
end
.endc
