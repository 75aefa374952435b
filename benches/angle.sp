* Cutsail angle: input device current at the linearity drive, schematic only

.include src/cutsail.sp
.include benches/fixture.sp

.param f0=2.45e9 pin_dbm=-20
.param emf={sqrt(200*1e-3*pow(10, pin_dbm/10))}
.param lg_from=0 lg_to=0 lg_at=1
.param pd_from=0 pd_to=0 pd_at=1

xdut inp inn outp outn vdd vss iref lg pd cutsail

.save v(inp) v(inn) i(vinp) i(vinn) v(outp) v(outn)
.save @m.xdut.xcore.xpair.xm1p.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames
tran 6.4p 80n 0 6.4p
wrdata angle_small.txt v(inp) v(inn) i(vinp) i(vinn) v(outp) v(outn)

shell tclsh $ROOT/measure/figures.tcl drive angle_small.txt 4 drive.raw
load drive.raw
set drive = $&emf
setplot tran1
alter @vinp[sin] = [ 0 $drive 2.45e9 ]
alter @vinn[sin] = [ 0 -$drive 2.45e9 ]

tran 6.4p 80n 0 6.4p
let id_m1p = @m.xdut.xcore.xpair.xm1p.msky130_fd_pr__nfet_01v8[id]
wrdata angle_drive.txt v(inp) v(inn) i(vinp) i(vinn) v(outp) v(outn) id_m1p
.endc

.end
