* Clock synthesiser top level
* Wires the leaf blocks only. The coil is not part of this level: the deck that
* includes it connects a coil between tankp, tankn and vdd.
.subckt clockgen vdd vss ref enable_bias enable_vco enable_pfd enable_buf
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 force_low force_mid force_high
+ tankp tankn clkoutp clkoutn pump vctrl div8 div16 fb fcount lclk

* Bias
xbias vdd vss enable_bias ibias_vco ibias_prescaler ibias_divider ibias_converter
+ ibias_pump ibias_buffer bias

* Detector, pump and filter
xpfd vdd vss enable_pfd ref fb up upb dn dnb pfd
xpump vdd vss ibias_pump up upb dn dnb trim0 trim1 trim2 trim3 pump chargepump
xfilter vss pump vctrl loopfilter
xforce vdd vss force_low force_mid force_high pump vforce

* Oscillator and output buffer
xvco vdd vss ibias_vco enable_vco vctrl band0 band1 band2 band3 tankp tankn vco
xbuffer vdd vss ibias_buffer enable_buf tankp tankn clkoutp clkoutn outbuf

* Feedback divider, N = 32
xprescaler vdd vss ibias_prescaler tankp tankn div2p div2n prescaler
xdivider vdd vss ibias_divider div2p div2n div4p div4n cml_divider
xconverter vdd vss ibias_converter div4p div4n div4 cml_to_cmos
xtspc8 vdd vss div4 div8 tspc_divider
xtspc16 vdd vss div8 div16 tspc_divider
xtspc32 vdd vss div16 fb tspc_divider

* Counter and logic clock dividers
xtspc64 vdd vss fb fcount tspc_divider
xtspclogic vdd vss ref lclk tspc_divider
.ends clockgen
