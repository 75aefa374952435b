* Cutsail idle: quiescent high gain with no drive, then held in power-down, then a supply sweep

.include src/cutsail.sp
.include benches/fixture.sp

.param f0=2.45e9 emf=0
.param lg_from=0 lg_to=0 lg_at=1
.param pd_from=0 pd_to=0 pd_at=1

xdut inp inn outp outn vdd vss iref lg pd cutsail

.save v(supply) i(vvdd_meter) i(viref_meter) i(l.xdut.xlfeed.la) i(l.xdut.xlfeed.lb)

.control
set wr_singlescale
set wr_vecnames

* M1 (p side) and the replica are one device each in the schematic and one
* device a finger when extracted, where a threshold is the mean over the
* fingers.
shell tclsh $ROOT/measure/figures.tcl fingers cells.spice fingers.raw
shell tclsh $ROOT/measure/figures.tcl replica cells.spice replica.raw
load fingers.raw
set fingers = ( $&finger )
let lowest = vecmin(finger)
set schematic = 0
if lowest lt 0
  set schematic = 1
end
load replica.raw
set replicas = ( $&replica )

* thresholds of M1 and the replica, the vectors vth_m1 and vth_replica
if $schematic
  save @m.xdut.xcore.xpair.xm1p.msky130_fd_pr__nfet_01v8[vth]
  save @m.xdut.xcore.xreplica.xmr.msky130_fd_pr__nfet_01v8[vth]
else
  foreach device $fingers $replicas
    save @m.xdut.xcore.x{$device}.msky130_fd_pr__nfet_01v8[vth]
  end
end

tran 6.4p 40n 0 6.4p
if $schematic
  let vth_m1 = @m.xdut.xcore.xpair.xm1p.msky130_fd_pr__nfet_01v8[vth]
  let vth_replica = @m.xdut.xcore.xreplica.xmr.msky130_fd_pr__nfet_01v8[vth]
else
  let vth_m1 = 0
  let count = 0
  foreach device $fingers
    let vth_m1 = vth_m1 + @m.xdut.xcore.x{$device}.msky130_fd_pr__nfet_01v8[vth]
    let count = count + 1
  end
  let vth_m1 = vth_m1 / count
  let vth_replica = 0
  let count = 0
  foreach device $replicas
    let vth_replica = vth_replica + @m.xdut.xcore.x{$device}.msky130_fd_pr__nfet_01v8[vth]
    let count = count + 1
  end
  let vth_replica = vth_replica / count
end

* each side's current from ct down its half of the feed spiral
let feed_p = -i(l.xdut.xlfeed.la)
let feed_n = i(l.xdut.xlfeed.lb)
wrdata idle_on.txt v(supply) i(vvdd_meter) i(viref_meter) feed_p feed_n vth_m1 vth_replica

* Power-down from its own operating point. Asserting pd in the first run
* leaves a slow sub-uA tail as the cascode nodes charge, which is not the leakage.
alterparam pd_from=1
alterparam pd_to=1
reset
tran 6.4p 40n 0 6.4p
let feed_p = -i(l.xdut.xlfeed.la)
let feed_n = i(l.xdut.xlfeed.lb)
wrdata idle_pd.txt v(supply) i(vvdd_meter) i(viref_meter) feed_p feed_n

* M1 and the replica at the same bias, found by the post where M1's Vds
* meets the replica's along a supply sweep with pd low
alterparam pd_from=0
alterparam pd_to=0
reset
save v(supply) v(vss) v(iref) v(xdut.xcore.cp)
if $schematic
  save @m.xdut.xcore.xpair.xm1p.msky130_fd_pr__nfet_01v8[vth]
  save @m.xdut.xcore.xreplica.xmr.msky130_fd_pr__nfet_01v8[vth]
  save v(xdut.xcore.xpair.bp)
else
  foreach device $fingers $replicas
    save @m.xdut.xcore.x{$device}.msky130_fd_pr__nfet_01v8[vth]
  end
  save v(xdut.xcore.xpair_bp)
end
dc vsupply 1.0 2.4 0.02
if $schematic
  let vth_m1 = @m.xdut.xcore.xpair.xm1p.msky130_fd_pr__nfet_01v8[vth]
  let vth_replica = @m.xdut.xcore.xreplica.xmr.msky130_fd_pr__nfet_01v8[vth]
else
  let vth_m1 = 0
  let count = 0
  foreach device $fingers
    let vth_m1 = vth_m1 + @m.xdut.xcore.x{$device}.msky130_fd_pr__nfet_01v8[vth]
    let count = count + 1
  end
  let vth_m1 = vth_m1 / count
  let vth_replica = 0
  let count = 0
  foreach device $replicas
    let vth_replica = vth_replica + @m.xdut.xcore.x{$device}.msky130_fd_pr__nfet_01v8[vth]
    let count = count + 1
  end
  let vth_replica = vth_replica / count
end
if $schematic
  let vg_m1 = v(xdut.xcore.xpair.bp)
else
  let vg_m1 = v(xdut.xcore.xpair_bp)
end
wrdata idle_vth.txt v(supply) v(vss) v(iref) v(xdut.xcore.cp) vg_m1 vth_m1 vth_replica
.endc

.end
