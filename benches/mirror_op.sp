* mirror_n output device at OUT = 0.3 V, schematic, at CORNER and TEMP (filled in by make mirror-study)
.lib cornerMOSlv.lib mos_CORNER
.temp TEMP
.include ../netlist/mirror_n.spice

vdd vdd 0 1.2
iref vdd in 200u
vout out 0 0.3
x1 in out 0 mirror_n

.control
set num_threads=1
op
let vdsat = @n.x1.xm2.nsg13_lv_nmos[vdss]
let ids = @n.x1.xm2.nsg13_lv_nmos[ids]
let gm = @n.x1.xm2.nsg13_lv_nmos[gm]
let gds = @n.x1.xm2.nsg13_lv_nmos[gds]
let vgate = v(in)
let cgate = (@n.x1.xm1.nsg13_lv_nmos[cgg] + @n.x1.xm2.nsg13_lv_nmos[cgg]) * 1e12
echo corner CORNER_TEMP vgate $&vgate vdsat $&vdsat ids $&ids gm $&gm gds $&gds cgate_pf $&cgate
.endc
.end
