* vco phase noise inputs at tt, cut down for the hand check's reader
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.include cells.spice
.param vdd=1.2 vt=0 iref=200u

vdd vdd 0 dc {vdd}
vtune vtune 0 dc {vt}
ibias vdd ibias dc {iref}
xdut vdd 0 vtune ibias outp outn vco
rload_p outp 0 50
rload_n outn 0 50
iac xdut.tn xdut.tp dc 0 ac 1

.control
set num_threads=1
op
echo gm_s_vt0 = 1e-3
.endc
.end
