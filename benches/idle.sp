* Cutsail idle: quiescent high gain with no drive, then held in power-down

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
tran 6.4p 40n 0 6.4p

* each side's current from ct down its half of the feed spiral
let feed_p = -i(l.xdut.xlfeed.la)
let feed_n = i(l.xdut.xlfeed.lb)
wrdata idle_on.txt v(supply) i(vvdd_meter) i(viref_meter) feed_p feed_n

* Power-down from its own operating point. Asserting pd in the first run
* leaves a slow sub-uA tail as the cascode nodes charge, which is not the leakage.
alterparam pd_from=1
alterparam pd_to=1
reset
tran 6.4p 40n 0 6.4p
let feed_p = -i(l.xdut.xlfeed.la)
let feed_n = i(l.xdut.xlfeed.lb)
wrdata idle_pd.txt v(supply) i(vvdd_meter) i(viref_meter) feed_p feed_n
.endc

.end
