* OKALO varactor C-V at 2.44 GHz

.param modeused={mode}

* Supplies and bank code 0
vdd vdd 0 dc {vdd}
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vfs fs 0 dc 0
vtune vtune 0 dc 0

* Differential drive
* The tank nodes and the common node sit at 0 V and the tail gate on vdd,
* so the pairs are off and only the bank and varactors change with vtune.
* The varactors are AC-coupled, so the drive level does not move their C-V.
vp tp 0 dc 0 ac 0.5
vn tn 0 dc 0 ac 0.5 180

xcore vdd 0 tp tn 0 vdd 0 fs vtune b0 b1 b2 okalo_core

.control
set num_threads=1
save vp#branch vn#branch
let omega = 2*pi*2.44e9
let points = 65
let vt = vector(points)*0.025
let cdiff = vector(points)*0
let done = 0

* Step vtune and read the differential capacitance
let k = 0
while k < points
  alter vtune dc = vt[k]
  ac lin 1 2.44e9 2.44e9
  let ydiff = -(vp#branch - vn#branch)/2
  let cdiff[k] = imag(ydiff)/omega*1e15
  let done = done + 1
  destroy
  let k = k + 1
end

* Take the ends of the tuning range (0.2 and 1.4 V)
let klow = 8
let khigh = 56
let clow = cdiff[klow]
let chigh = cdiff[khigh]
let span = chigh - clow

* Check the sense over the tuning range
let monotonic = 1
let k = klow
while k < khigh
  if cdiff[k+1] < cdiff[k]
    let monotonic = 0
  end
  let k = k + 1
end

* Find the half-way point
let chalf = (clow + chigh)/2
let vmid = -1
let k = klow
while k < khigh
  if vmid < 0
    if (cdiff[k] - chalf)*(cdiff[k+1] - chalf) <= 0
      let vmid = vt[k] + 0.025*(chalf - cdiff[k])/(cdiff[k+1] - cdiff[k])
    end
  end
  let k = k + 1
end

* Report only from a complete sweep
if done = points
  echo "cv_c_low_ff = $&clow"
  echo "cv_c_high_ff = $&chigh"
  echo "cv_span_ff = $&span"
  echo "cv_monotonic = $&monotonic"
  if vmid > 0
    echo "cv_v_mid = $&vmid"
  else
    echo "no half-way crossing between 0.2 and 1.4 V"
  end
else
  echo "sweep stopped after $&done of $&points points"
end

* Report the process's CPU time (ngspice labels it elapsed time)
rusage totalcputime
.endc

.end
