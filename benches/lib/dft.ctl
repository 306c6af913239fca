* LUZIA harmonics of v(out) (control snippet; signoff inlines it where a deck .includes it).
* Before: $f0 (Hz) and $npp (points a period); a transient that recorded exactly 10 periods of
* f0 (tstart to tstart + 10/f0, step 1/(f0 npp)). The output is put on a uniform grid and the
* last sample (the first one again, one full window later) dropped, so the discrete Fourier sums
* below span whole periods: the amplitude of harmonic k is 2 |mean(v exp(-j k w t))|.
* After: vectors a1, a2, a3 (V) and npts (samples used) in the linearized plot.
linearize v(out)
let npts = 10*$npp
let vo = v(out)[0,npts-1]
let tt = time[0,npts-1]
let tt = tt - tt[0]
let w = 2*pi*$f0
let c1 = 2*mean(vo*cos(w*tt))
let s1 = 2*mean(vo*sin(w*tt))
let c2 = 2*mean(vo*cos(2*w*tt))
let s2 = 2*mean(vo*sin(2*w*tt))
let c3 = 2*mean(vo*cos(3*w*tt))
let s3 = 2*mean(vo*sin(3*w*tt))
let a1 = sqrt(c1*c1 + s1*s1)
let a2 = sqrt(c2*c2 + s2*s2)
let a3 = sqrt(c3*c3 + s3*s3)
