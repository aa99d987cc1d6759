* Jolmir source bench, the macro at the deck's top level with its measurements

.include macro.inc

* supply and enable
VDD VDD 0 {vdd}
REN VDD EN 1k

* sinks held at 0.6 V
VSINK SINK 0 0.6
VO1 SINK OUT1 0
VO2 SINK OUT2 0
VO3 SINK OUT3 0
VO4 SINK OUT4 0

* sources on their own ammeters, headroom swept from VDD
VHEAD VDD HEAD 0.6
VS1 SRC1 HEAD 0 ac 1
VS2 SRC2 HEAD 0 ac 1
VS3 SRC3 HEAD 0 ac 1
VS4 SRC4 HEAD 0 ac 1

* replica of MOP for its knee, gate set from the operating point
VKG VDD KG 0.5
VKD VDD KD 0
XKNEE KD KG VDD VDD sg13_lv_pmos w=240u l=2u ng=24

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point at 0.6 V of headroom
op
let h1 = v(VDD) - v(xbank.xsource1.xp)
let h2 = v(VDD) - v(xbank.xsource2.xp)
let h3 = v(VDD) - v(xbank.xsource3.xp)
let h4 = v(VDD) - v(xbank.xsource4.xp)
let hm = v(VDD) - v(xbank.xpmaster.xpm)
let vsg = v(VDD) - v(xbank.vgp)
let gp_mv = 1000*v(xbank.xsource1.gp)
let xp_master_mv = 1000*hm
print xp_master_mv gp_mv
set vsg = "$&vsg"
set h1 = "$&h1"
set h2 = "$&h2"
set h3 = "$&h3"
set h4 = "$&h4"

* output resistance at 1 Hz
ac lin 1 1 1
let i1 = mag(i(VS1))
let i2 = mag(i(VS2))
let i3 = mag(i(VS3))
let i4 = mag(i(VS4))
wrdata source_ac.txt i1 i2 i3 i4

* knee of MOP at the operating point's gate voltage
alter VKG dc = $vsg
dc VKD 0 0.6 0.001
let ik = -i(VKD)
let h1 = 0*ik + $h1
let h2 = 0*ik + $h2
let h3 = 0*ik + $h3
let h4 = 0*ik + $h4
wrdata source_knee.txt ik h1 h2 h3 h4

* flatness sweep over the headroom, in two runs from 0.6 V, where the
* operating point above has just converged, because at slow_cold the
* first step of a sweep from either end lost some samples
dc VHEAD 0.6 0.3 -0.01
let i1 = i(VS1)
let i2 = i(VS2)
let i3 = i(VS3)
let i4 = i(VS4)
wrdata source_dc_down.txt i1 i2 i3 i4
dc VHEAD 0.6 1.05 0.01
let i1 = i(VS1)
let i2 = i(VS2)
let i3 = i(VS3)
let i4 = i(VS4)
wrdata source_dc_up.txt i1 i2 i3 i4
.endc
