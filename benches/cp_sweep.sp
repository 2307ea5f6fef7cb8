* cp output current and mirror Vds with OUT swept 0.2 to 1.0 V, at CORNER and TEMP (filled in by make cp-long)
.lib cornerMOSlv.lib mos_CORNER
.temp TEMP
.include NETLIST
.param up=1 dn=0

vdd vdd 0 1.2
iref vdd iref 50u
vup up 0 {up * 1.2}
vdn dn 0 {dn * 1.2}
vout out 0 0.6
xdut vdd 0 iref up dn out cp

* Each file has one row per OUT step, in columns out (V), i_ua (out of OUT for UP, into OUT for DN, so both
* positive), then the Vds of the sink output, sink diode, feed output, source output and source diode (V, the
* PMOS ones as Vsd). Node voltages are used so that the deck runs on the extraction as well.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vout 0.2 1.0 0.01
let out = v(out)
let i_ua = i(vout) * 1e6
let vds_sink = v(xdut.ns)
let vds_sink_diode = v(iref)
let vds_feed = v(xdut.pb)
let vsd_source = 1.2 - v(xdut.ps)
let vsd_source_diode = 1.2 - v(xdut.pb)
wrdata cp_sweep_up_LABEL.data i_ua vds_sink vds_sink_diode vds_feed vsd_source vsd_source_diode

alterparam up=0
alterparam dn=1
reset
dc vout 0.2 1.0 0.01
let i_ua = -i(vout) * 1e6
let vds_sink = v(xdut.ns)
let vds_sink_diode = v(iref)
let vds_feed = v(xdut.pb)
let vsd_source = 1.2 - v(xdut.ps)
let vsd_source_diode = 1.2 - v(xdut.pb)
wrdata cp_sweep_dn_LABEL.data i_ua vds_sink vds_sink_diode vds_feed vsd_source vsd_source_diode
.endc
.end
