* vista_strobe: the synthesiser's analog top, leaf cells from cells/ and the divider chain

.subckt vista_strobe ref_in clk_out vdd vss div sense wide wide_clear
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ p0 p1 p2 p3 p4
+ band0 band1 band2 band3 band4
+ icp0 icp1 icp2 icp3
+ trim0 trim1 trim2 trim3 trim4
+ pre0 pre1

* bias
Xbias vdd vss nbias pbias bias

* reference path
Xdtc vdd vss ref_in refd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 dtc
Xpfd vdd vss refd div up upb dn dnb sense wide wide_clear pre0 pre1 pfd

* pump and filter
Xcp vdd vss up upb dn dnb vctrl nbias icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4 cp
Xlf vctrl vss vdd pre0 pre1 lf

* oscillator, feedback divider, output
Xvco vdd vss vctrl nbias band0 band1 band2 band3 band4 pre0 pre1 vco_out vco
Xdivider vdd vss vco_out p0 p1 p2 p3 p4 div divider
Xobuf vdd vss vco_out clk_out obuf

* wire load of the nets between blocks
Cwire_nbias nbias vss {cwire}
Cwire_pbias pbias vss {cwire}
Cwire_refd refd vss {cwire}
Cwire_up up vss {cwire}
Cwire_upb upb vss {cwire}
Cwire_dn dn vss {cwire}
Cwire_dnb dnb vss {cwire}
Cwire_vctrl vctrl vss {cwire}
Cwire_vco_out vco_out vss {cwire}
Cwire_div div vss {cwire}
.ends vista_strobe
