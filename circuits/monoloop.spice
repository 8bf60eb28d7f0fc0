* monoloop product top

.subckt monoloop vdd vss en vctrl vref ibias clk_out ready
Xpor vdd vss por_n por
Xlate vdd vss en en_late en_late
Xctrl clk_pad en en_late por_n run ready clk_out vdd vss monoloop_ctrl
Xanalog vdd vss run vctrl vref ibias vref clk_pad monoloop_analog
.ends monoloop
