* LUZIA end of the last transient (control snippet; signoff inlines it where a deck .includes it).
* Before: a transient has run; $tstopv holds its stop time (s), as a variable, which every plot sees.
* After: $tranok (1 when the transient reached $tstopv); otherwise a line says where it stopped.
set tranok = 0
let tdone = time[length(time)-1]
if tdone ge 0.999*$tstopv
  set tranok = 1
else
  let tdone_us = tdone*1e6
  echo "tran: stopped at $&tdone_us us, short of its end: no figure that needs its points is printed"
end
