* Cutsail lin: high gain at 4 dBm less the -20 dBm gain

.include src/cutsail.sp
.include benches/fixture.sp

.param f0=2.45e9 pin_dbm=-20
.param emf={sqrt(200*1e-3*pow(10, pin_dbm/10))}
.param lg_from=0 lg_to=0 lg_at=1
.param pd_from=0 pd_to=0 pd_at=1

xdut inp inn outp outn vdd vss iref lg pd cutsail

.save v(inp) v(inn) i(vinp) i(vinn) v(outp) v(outn) v(supply) i(vsupply)
.save v(vss) v(iref) v(xdut.dp) v(xdut.dn) v(xdut.xcore.cp) v(xdut.xcore.cn)
.save v(xdut.xcore.sw) v(xdut.xcore.vbias) v(xdut.xcore.casb)

.control
set wr_singlescale
set wr_vecnames
tran 6.4p 80n 0 6.4p
wrdata lin_small.txt v(inp) v(inn) i(vinp) i(vinn) v(outp) v(outn)

* drive from the gain just measured
shell tclsh $ROOT/measure/figures.tcl drive lin_small.txt 4 drive.raw
load drive.raw
set drive = $&emf
setplot tran1
alter @vinp[sin] = [ 0 $drive 2.45e9 ]
alter @vinn[sin] = [ 0 -$drive 2.45e9 ]

tran 6.4p 80n 0 6.4p
wrdata lin_drive.txt v(inp) v(inn) i(vinp) i(vinn) v(outp) v(outn) v(supply) i(vsupply) v(vss) v(iref) v(xdut.dp) v(xdut.dn) v(xdut.xcore.cp) v(xdut.xcore.cn) v(xdut.xcore.sw) v(xdut.xcore.vbias) v(xdut.xcore.casb)
.endc

.end
