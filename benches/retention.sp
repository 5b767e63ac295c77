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

* Force: an ideal source on each storage node, returned to ground through its select resistor.
* 1 mohm selects the node: the source holds it, and the source's branch current is the current
* into it. 1e18 ohm releases it (under 1e-18 A). The large conductance sits at a node near 0 V.
* The Norton force of 1 kS on the storage node that stood here needed gmin stepping at most
* points of a cold corner and left QB rippling by mV (7.8 mV at tt, -20 C, 110 mV): false zeros.
vforce_q q fq 0
rsel_q fq 0 1e-3
vforce_qb qb fqb 0
rsel_qb fqb 0 1e18

* At -20 C near the retention voltage the cell's currents are a few fA. ngspice's default gmin
* (1e-12 S across every junction) passes 0.1 pA at 0.1 V and set the curves there (drv_mv 270 mV
* in place of 110 mV at ss, -20 C), and its default abstol (1 pA) is far above those currents.
* 1e-16 S gives the same drv_mv as 1e-18 S at the cold corners; 1e-18 S fails to converge at
* high vdd (ss, -20 C, 1.32 V).
.options gmin=1e-16 abstol=1e-16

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

* each step: one N-curve sweep of 1001 points (vdd/1000, as fine as the butterflies), Q forced;
* bistable = 1 if a falling zero exists
let vs = top
let bistable = 1
let last_open = 0
while bistable > 0
  set vsv = "$&vs"
  let st = vs/1000
  set stv = "$&st"
  alter vdd dc = $vsv
  alter vwbl dc = $vsv
  alter vwblb dc = $vsv
  alter vrbl dc = $vsv
  dc vforce_q 0 $vsv $stv
  * the source's branch current runs from Q into it: the current it gives Q is its negative
  let iq = -i(vforce_q)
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
  let st = vs/1000
  set stv = "$&st"
  alter vdd dc = $vsv
  alter vwbl dc = $vsv
  alter vwblb dc = $vsv
  alter vrbl dc = $vsv
  dc vforce_q 0 $vsv $stv
  let iq = -i(vforce_q)
  let n = length(iq)
  let falls = (iq[0,n-2] gt 0) and (iq[1,n-1] le 0)
  let bistable = vecmax(falls)
  destroy all
end

* the butterflies at drv and 10 mV below, for the post's check: curve q forces Q and records
* QB, curve qb forces QB and records Q, both on the same sweep points as the search
let k = 0
while k < 2
  let vs = drv - 0.01*k
  set vsv = "$&vs"
  let st = vs/1000
  set stv = "$&st"
  alter vdd dc = $vsv
  alter vwbl dc = $vsv
  alter vwblb dc = $vsv
  alter vrbl dc = $vsv
  dc vforce_q 0 $vsv $stv
  * the first step starts the files afresh, the second appends
  if k > 0
    set appendwrite
  else
    unset appendwrite
  end
  wrdata retention_q.dat v(q) v(qb) v(vdd)
  alter rsel_q = 1e18
  alter rsel_qb = 1e-3
  dc vforce_qb 0 $vsv $stv
  wrdata retention_qb.dat v(qb) v(q) v(vdd)
  alter rsel_q = 1e-3
  alter rsel_qb = 1e18
  destroy all
  let k = k + 1
end
let drv_mv = floor(drv*1000 + 0.5)
echo "drv_mv = $&drv_mv"
.endc
.end
