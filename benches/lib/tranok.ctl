* LUZIA end of the last transient (control snippet; signoff inlines it where a deck .includes it).
* Before: a transient has run; the vector tstop holds its stop time (s).
* After: $tranok (1 when the transient reached tstop); otherwise a line says where it stopped.
let tdone = time[length(time)-1]
if tdone lt 0.999*tstop
  set tranok = 0
  let tdone_us = tdone*1e6
  echo "tran: stopped at $&tdone_us us, short of its end: no figure that needs its points is printed"
else
  set tranok = 1
end
