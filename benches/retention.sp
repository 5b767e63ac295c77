* retention: data retention voltage of mb_bit8t (architecture, section 2, Retention voltage)
* The lowest vdd, in 10 mV steps from the corner's vdd down, at which hold SNM is above 0 in both
* lobes, that is, at which the cell is still bistable. Each step sweeps Q with a source and reads
* the current it must give (the N-curve): the cell's equilibria are its zeros, and a zero
* where the current falls from + to - is the metastable point, which exists only while both
* lobes are open. Coarse search in 100 mV steps, then 10 mV steps below the last bistable one.
* The butterflies at drv_mv and 10 mV below go to the run folder: benches/retention_post.py
* checks with benches/snm_calc.py that both lobes are open at the first and not at the second.
* Models, temperature, vdd and the cell come from signoff (or benches/run_deck.py in the tests).
.param vdd=1.8

vdd vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
xdut wwl rwl wbl wblb rbl vdd 0 vdd 0 q qb mb_bit8t

* Norton force of 1 kS, switched by its select source (see benches/snm.sp); the ammeter in
* series gives the current into Q to the solver's current tolerance.
vforce force 0 0
vsel_q sel_q 0 1
vsel_qb sel_qb 0 0
bforce_q 0 fq i = v(sel_q)*1e3*(v(force)-v(q))
vamp_q fq q 0
bforce_qb 0 qb i = v(sel_qb)*1e3*(v(force)-v(qb))

.control
set wr_vecnames
set wr_singlescale
op
let top = floor(v(vdd)*100 + 0.5)/100
set topv = "$&top"
* the search's vectors live in the const plot, which every later plot sees
destroy all
let top = $topv
let floor_v = 0.05
let drv = 0

* each step: one N-curve sweep of 101 points; bistable = 1 if a falling zero exists
let vs = top
let bistable = 1
let last_open = 0
while bistable > 0
  set vsv = "$&vs"
  let st = vs/100
  set stv = "$&st"
  alter vdd dc = $vsv
  alter vwbl dc = $vsv
  alter vwblb dc = $vsv
  alter vrbl dc = $vsv
  alter vsel_q dc = 1
  alter vsel_qb dc = 0
  dc vforce 0 $vsv $stv
  let iq = i(vamp_q)
  let n = length(iq)
  let falls = (iq[0,n-2] gt 0) and (iq[1,n-1] le 0)
  let bistable = vecmax(falls)
  destroy all
  if bistable > 0
    let last_open = vs
    let vs = vs - 0.1
    if vs < floor_v
      * the floor itself is the last coarse step; bistable there, the search gives up
      let vs = floor_v
      if last_open - 0.01 < floor_v
        let bistable = 0
        let last_open = -1
      end
    end
  end
end
echo "retention: coarse search: last bistable step $&last_open V"
if last_open <= 0
  echo "retention: no bistable step above a closed one between vdd and the floor; no figure"
  quit 1
end

* fine search: 10 mV steps below the last bistable coarse step (the coarse step 100 mV below
* it is not bistable, so a closed step is found by the ninth at the latest)
let vs = last_open
let bistable = 1
while bistable > 0
  let drv = vs
  let vs = vs - 0.01
  if vs < floor_v - 0.005
    echo "retention: the fine search passed the floor; no figure"
    quit 1
  end
  set vsv = "$&vs"
  let st = vs/100
  set stv = "$&st"
  alter vdd dc = $vsv
  alter vwbl dc = $vsv
  alter vwblb dc = $vsv
  alter vrbl dc = $vsv
  alter vsel_q dc = 1
  alter vsel_qb dc = 0
  dc vforce 0 $vsv $stv
  let iq = i(vamp_q)
  let n = length(iq)
  let falls = (iq[0,n-2] gt 0) and (iq[1,n-1] le 0)
  let bistable = vecmax(falls)
  destroy all
end

* the butterflies at drv and 10 mV below, for the post's check
let k = 0
while k < 2
  let vs = drv - 0.01*k
  set vsv = "$&vs"
  let st = vs/200
  set stv = "$&st"
  alter vdd dc = $vsv
  alter vwbl dc = $vsv
  alter vwblb dc = $vsv
  alter vrbl dc = $vsv
  alter vsel_q dc = 1
  alter vsel_qb dc = 0
  dc vforce 0 $vsv $stv
  * the first step starts the files afresh, the second appends
  if k > 0
    set appendwrite
  else
    unset appendwrite
  end
  wrdata retention_q.dat v(q) v(qb) v(vdd)
  alter vsel_q dc = 0
  alter vsel_qb dc = 1
  dc vforce 0 $vsv $stv
  wrdata retention_qb.dat v(qb) v(q) v(vdd)
  destroy all
  let k = k + 1
end
let drv_mv = floor(drv*1000 + 0.5)
echo "drv_mv = $&drv_mv"
.endc
.end
