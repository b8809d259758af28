LIMQA gain stage: gm/ID of each input side at its own bias
.include $ROOT/cells/limqa_gain.spice
.option klu pivrel=1

vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* each tank net held at vdd by a source of its own, so each side's current is read alone
vtank_p tank_p 0 {vdd}
vtank_n tank_n 0 {vdd}

* inputs biased by the stage's own resistors, driven through large coupling capacitors
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180
cin_p drive_p in_p 1u
cin_n drive_n in_n 1u

xgain in_p in_n tank_p tank_n ibias vdd 0 limqa_gain

.control
set num_threads=1
set noaskquit

op
set opplot = $curplot
let id_p = -i(vtank_p)
let id_n = -i(vtank_n)

* gm from the pin voltage and the side's own tank current, well below the stage's poles
ac lin 1 1meg 1meg
let gm_p = mag(i(vtank_p)) / mag(v(in_p))
let gm_n = mag(i(vtank_n)) / mag(v(in_n))
let drain_p = {$opplot}.id_p
let drain_n = {$opplot}.id_n

* a side with no current or no gain prints nothing
if drain_p > 1e-6
  if gm_p > 0
    let ratio_p = gm_p / drain_p
    echo gm_over_id = $&ratio_p
  end
end
if drain_n > 1e-6
  if gm_n > 0
    let ratio_n = gm_n / drain_n
    echo gm_over_id = $&ratio_n
  end
end
let id_p_ua = 1e6*drain_p
let id_n_ua = 1e6*drain_n
let gm_p_ms = 1e3*gm_p
let gm_n_ms = 1e3*gm_n
echo gain: side p draws $&id_p_ua uA at gm $&gm_p_ms mS, side n $&id_n_ua uA at $&gm_n_ms mS
.endc
.end
