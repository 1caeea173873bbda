* Rauch low-pass start-up from a supply ramp

* supply ramped from 0 V, vcm and iref following it
vsupply vdd 0 pwl(0 0 5u {vdd})
evcm vcm 0 vdd 0 0.5
iref vdd iref pwl(0 0 5u 10u)

* mixer model on each input, DC-blocked
* The blocks are 1 nF rather than the 1 F of the other benches, because they start discharged and
* must charge within the run (about 6 us through rmix and R2). A 1 F block holds the op-amp inputs
* near 0.2 V for the whole run, so the pair stays off.
rmixp inp mp {rmix}
cblkp mp 0 1n
rmixn inn mn {rmix}
cblkn mn 0 1n

* filter and its load
xdut inp inn outp outn vcm iref vdd 0 rauch_lpf
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
* every node starts at 0 V, so no uic
* The largest step is 5 ns. With 10 ns the run lost its time step at node iref during the ramp (time step too
* small near 1.6 us, where vbatp and nbatp of the bias generator sit at 0 V between two devices at VDS = 0) at
* ff_3v6_m40 with the trapezoidal rule and at tt_3v0_m40 with Gear's; with 5 ns both ran at all 21 study corners and
* ended where the 10 ns runs that finished did, to 0.01 mV.
tran 10n 100u 0 5n
let n = length(time)
let band = 0.01
let window = 25u

* final distance of either output from vcm
let error_p = abs(v(outp)[n - 1] - v(vcm)[n - 1])
let error_n = abs(v(outn)[n - 1] - v(vcm)[n - 1])
let error_mv = 1e3 * error_p
if error_n > error_p
  let error_mv = 1e3 * error_n
end

* larger distance of the two outputs from their final values
let away_p = abs(v(outp) - v(outp)[n - 1])
let away_n = abs(v(outn) - v(outn)[n - 1])
let away = 0.5 * (away_p + away_n + abs(away_p - away_n))

* last point outside the band, interpolated back into it
let index = vector(n)
let last = vecmax((away gt band) * (index + 1)) - 1
let settle_us = 0
if last >= 0
  let k = last
  let a = (away[k] - band) / (away[k] - away[k + 1])
  let settle_us = (time[k] + a * (time[k + 1] - time[k])) * 1e6
end
if settle_us > (time[n - 1] - window) * 1e6
  let settle_us = time[n - 1] * 1e6
  echo note: the outputs leave the 10 mV band in the last 25 us of the run, so they never settle and settle_us is the run's length, a lower bound
end

* figures and the final voltages for the log
print error_mv settle_us
let final_p = v(outp)[n - 1]
let final_n = v(outn)[n - 1]
let final_cm = v(vcm)[n - 1]
echo final outp $&final_p V outn $&final_n V vcm $&final_cm V
.endc
.end
