NMOS bias mirror mismatch

.lib cornerMOSlv.lib mos_tt_mismatch
.temp 27
.param finger=5u length=0.3u

* MIRROR
ibias 0 ibias 5u
xm8 ibias ibias 0 0 sg13_lv_nmos w={2*finger} l={length} ng=2
xm5 tail ibias 0 0 sg13_lv_nmos w={4*finger} l={length} ng=4
xm7 out ibias 0 0 sg13_lv_nmos w={14*finger} l={length} ng=14

* DRAIN HOLDS
vtail tail 0 0.3
vout out 0 0.6

.control
let samples = 200
let k = 0
set curplot = new
set results = $curplot
let tail = vector(samples)
let out = vector(samples)

* SAMPLES
* Sample k draws from seed k+1 and a fresh parse. An .option seed in the deck would instead reseed every reset and repeat one sample.
dowhile k < samples
  let seed = k + 1
  setseed $&seed
  reset
  op
  let {$results}.tail[k] = -vtail#branch / 5u
  let {$results}.out[k] = -vout#branch / 5u
  destroy
  setplot $results
  let const.k = const.k + 1
end

* STATISTICS
let tail_mean = mean(tail)
let out_mean = mean(out)
let tail_sigma = 100 * sqrt(mean((tail - tail_mean)^2) * samples / (samples - 1)) / tail_mean
let out_sigma = 100 * sqrt(mean((out - out_mean)^2) * samples / (samples - 1)) / out_mean
echo result $&tail_mean $&tail_sigma $&out_mean $&out_sigma
wrdata mirror_samples.txt tail out
.endc

.end
