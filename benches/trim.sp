* Trim search of bgr, every code at both supplies from -40 to 125 C
Xbgr vref iout trim0 trim1 trim2 trim3 trim4 vdd 0 bgr
Vdd vdd 0 {vdd}

* Trim bits decoded from one swept code voltage, a set bit on VDD
Vcode code 0 0
Btrim0 trim0 0 V = v(vdd)*(floor(v(code)/1+0.25) - 2*floor(v(code)/2+0.125))
Btrim1 trim1 0 V = v(vdd)*(floor(v(code)/2+0.125) - 2*floor(v(code)/4+0.0625))
Btrim2 trim2 0 V = v(vdd)*(floor(v(code)/4+0.0625) - 2*floor(v(code)/8+0.03125))
Btrim3 trim3 0 V = v(vdd)*(floor(v(code)/8+0.03125) - 2*floor(v(code)/16+0.015625))
Btrim4 trim4 0 V = v(vdd)*(floor(v(code)/16+0.015625) - 2*floor(v(code)/32+0.0078125))

* Branch current from the M5 copy into a copy of VREF
Ecopy icopy 0 vref 0 1
Viout iout icopy 0

* Start every point from the estimate at -40 C. Under the kit's HSPICE compatibility mode each
* temperature solves afresh, and from a start at 25 C every point below it needed gmin stepping.
* The crossing corners give the shifts of their MOS section as corner parameters, because from the
* tt start every point of sf_cold needed gmin stepping as well. The start-up starts released: its
* node S and the hold high, and the filter switch open.
.param start_mirror=0 start_pair=0 start_load=0
.options reltol=1e-6
.nodeset v(xbgr.a)=0.7960 v(xbgr.b)=0.7960 v(xbgr.g)={vdd-1.1669-start_mirror} v(vref)=0.5500 v(xbgr.vc)=0.5500
+ v(xbgr.xamp.s)={1.3100+start_pair} v(xbgr.xamp.da)={0.5067+start_load} v(xbgr.xamp.db)={0.5067+start_load}
+ v(xbgr.xamp.x)={vdd-1.1669-start_mirror}
+ v(xbgr.start_n)={vdd} v(xbgr.xstart.sb)=0.0000 v(xbgr.xstart.h)={vdd} v(xbgr.en)=0.0000
+ v(xbgr.xcore.ta1)=0.0075 v(xbgr.xcore.ta3)=0.0225 v(xbgr.xcore.ta7)=0.0526 v(xbgr.xcore.ta15)=0.1126
+ v(xbgr.xcore.ta31)=0.2328 v(xbgr.xcore.tb1)=0.0075 v(xbgr.xcore.tb3)=0.0225 v(xbgr.xcore.tb7)=0.0526
+ v(xbgr.xcore.tb15)=0.1126 v(xbgr.xcore.tb31)=0.2328

.control
set wr_singlescale
set wr_vecnames
set appendwrite

* Sweep the code at each supply and temperature
foreach supply 1.62 1.98
  alterparam vdd = $supply
  reset
  foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
    option temp = $celsius
    dc vcode 0 31 1
    let vdd_v = v(vdd)
    let temp_c = 0*v(vref) + $celsius
    wrdata trim.txt v(vref) i(viout) v(xbgr.a) v(xbgr.b) i(vdd) vdd_v temp_c
    destroy all
  end
end
.endc
.end
