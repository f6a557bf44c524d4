* ----------------------------------------------------------------------------
* watch.sp    control section of the start runs, edge by edge
* ----------------------------------------------------------------------------
* benches/start.py places tevent, tlimit, toff, band and stops ahead of this
* file and closes the section with the run's wrdata line.
.csparam vhalf = {vdd/2}
.csparam vsup = {vdd}

* The transient stops at every edge of out, so that a phase ends as soon as
* its last three periods lie within band of their mean, as in
* tempfreq/startup.py. Two estimated periods past tlimit no settling within
* tlimit can be seen any more, so a phase also ends there. The last phase
* ends the run.
.control
* tstop lies past the bound of every phase and is never reached.
let tstop = tevent + 2*phases*(tlimit + toff)
stop when time > $&tevent
tran 20n $&tstop

* Phase state
* The estimated period, with its margin, comes from the first-run length.
let period = (v(tfirst)[0] - 4u)/6
let phase = 1
let tstart = tevent
let starting = 1
let ended = 0
let count = 0
let rise = 1
let rises = 0
let r1 = 0
let r2 = 0
let r3 = 0
let r4 = 0
let tbound = 0
let finished = 0

while count < stops
  let count = count + 1
  let n = length(time)
  let tnow = time[n-1]

  * Phase start
  if starting = 1
    let starting = 0
    let tbound = tstart + tlimit + 2*period
    let rises = 0
    let rise = 1
    if v(out)[n-1] > vhalf
      let rise = 0
    end
  else
    if tnow > tbound
      let ended = 1
    else
      if rise = 1
        let t0 = time[n-2]
        let v0 = v(out)[n-2]
        let v1 = v(out)[n-1]
        let r1 = r2
        let r2 = r3
        let r3 = r4
        let r4 = t0 + (vhalf - v0)*(tnow - t0)/(v1 - v0)
        let rises = rises + 1
        if rises > 3
          let p1 = r2 - r1
          let p2 = r3 - r2
          let p3 = r4 - r3
          let mean = (p1 + p2 + p3)/3
          let ended = 1
          if abs(p1 - mean) > band*mean
            let ended = 0
          end
          if abs(p2 - mean) > band*mean
            let ended = 0
          end
          if abs(p3 - mean) > band*mean
            let ended = 0
          end
        end
      end
      let rise = 1 - rise
    end
  end

  * Power-down 10 ns after a phase, restart toff later, or the end of the run
  delete all
  if ended = 1
    if phase >= phases
      let finished = 1
      break
    end
    let ten1 = tevent + 1n
    let tpd = tnow + 10n
    let tpd1 = tpd + 1n
    let tre = tpd + toff
    let tre1 = tre + 1n
    alter @vena[pwl] = [ 0 $&vsup $&tevent $&vsup $&ten1 0 $&tpd 0 $&tpd1 $&vsup $&tre $&vsup $&tre1 0 ]
    let phase = phase + 1
    let tstart = tre
    let starting = 1
    let ended = 0
    stop when time > $&tstart
  else
    if rise = 1
      stop when v(out) > $&vhalf
    else
      stop when v(out) < $&vhalf
    end
    stop when time > $&tbound
  end
  resume
end

* run_deck fails a run on this line.
if finished = 0
  echo "error: the watch ran out of stops at $&tnow s"
end
