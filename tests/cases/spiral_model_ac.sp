spiral model subcircuits at 20, 30 and 40 GHz
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set temp=-40
ac lin 3 20e9 40e9
let tail = -v(a1)/i(v1)
let tank = -v(a2)/i(v2)
let half = -v(a3)/i(v3)
let three = -v(a4)/i(v4)
let tail_net = -v(a5)/i(v5)
let tank_net = -v(a6)/i(v6)
let three_net = -v(a7)/i(v7)
wrdata cold.data tail tank half three tail_net tank_net three_net
set temp=27
ac lin 3 20e9 40e9
let tail = -v(a1)/i(v1)
let tank = -v(a2)/i(v2)
let half = -v(a3)/i(v3)
let three = -v(a4)/i(v4)
let tail_net = -v(a5)/i(v5)
let tank_net = -v(a6)/i(v6)
let three_net = -v(a7)/i(v7)
wrdata nominal.data tail tank half three tail_net tank_net three_net
set temp=125
ac lin 3 20e9 40e9
let tail = -v(a1)/i(v1)
let tank = -v(a2)/i(v2)
let half = -v(a3)/i(v3)
let three = -v(a4)/i(v4)
let tail_net = -v(a5)/i(v5)
let tank_net = -v(a6)/i(v6)
let three_net = -v(a7)/i(v7)
wrdata hot.data tail tank half three tail_net tank_net three_net
.endc
.end
