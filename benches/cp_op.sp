* cp current devices and switches at OUT = 0.6 V, schematic, at CORNER and TEMP (filled in by make cp-study)
.lib cornerMOSlv.lib mos_CORNER
.temp TEMP
.include ../netlist/cp.spice
.param up=0 dn=1

vdd vdd 0 1.2
iref vdd iref 50u
vup up 0 {up * 1.2}
vdn dn 0 {dn * 1.2}
vout out 0 0.6
xdut vdd 0 iref up dn out cp

.control
set num_threads=1
op
let i_dn = -i(vout) * 1e6
let vds = abs(@n.xdut.xmsink2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xdut.xmsink2.nsg13_lv_nmos[vdss])
let vds_diode = abs(@n.xdut.xmsink1.nsg13_lv_nmos[vds])
let vds_switch = abs(@n.xdut.xmsn.nsg13_lv_nmos[vds])
let vdsat_switch = abs(@n.xdut.xmsn.nsg13_lv_nmos[vdss])
let vds_feed = abs(@n.xdut.xmfeed2.nsg13_lv_nmos[vds])
let vdsat_feed = abs(@n.xdut.xmfeed2.nsg13_lv_nmos[vdss])
echo corner CORNER_TEMP sink i_ua $&i_dn vds $&vds vdsat $&vdsat vds_diode $&vds_diode switch_vds $&vds_switch switch_vdsat $&vdsat_switch feed_vds $&vds_feed feed_vdsat $&vdsat_feed

alterparam up=1
alterparam dn=0
reset
op
let i_up = i(vout) * 1e6
let vds = abs(@n.xdut.xmsource2.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xdut.xmsource2.nsg13_lv_pmos[vdss])
let vds_diode = abs(@n.xdut.xmsource1.nsg13_lv_pmos[vds])
let vds_switch = abs(@n.xdut.xmsp.nsg13_lv_pmos[vds])
let vdsat_switch = abs(@n.xdut.xmsp.nsg13_lv_pmos[vdss])
echo corner CORNER_TEMP source i_ua $&i_up vds $&vds vdsat $&vdsat vds_diode $&vds_diode switch_vds $&vds_switch switch_vdsat $&vdsat_switch
.endc
.end
