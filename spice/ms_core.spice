*-------------------------------------------------------------------------------------------
* ms_core.spice  analog top of marten-sense, instantiation only
*-------------------------------------------------------------------------------------------
.subckt ms_core GO_H CLR_H MODE_H CNT_H0 CNT_H1 CNT_H2 CNT_H3 CNT_H4 CNT_H5 CNT_H6 CNT_H7
+ CNT_H8 CNT_H9 CNT_H10 CNT_H11 CNT_H12 CNT_H13 CNT_H14 EOC_H VDD VHOST VSS

* host-to-sensor input buffers
XDG GO_H go VDD VSS ms_lsd
XDC CLR_H clr VDD VSS ms_lsd
XDM MODE_H mode VDD VSS ms_lsd

* rings and first counter stages, both started by RUN
XOSC run run clr rout qs0 qs1 qs1b qr0 qr1 qr1b VDD VSS ms_osc

* ripple counters
XCS qs1b clr qs2 qs3 qs4 qs5 qs6 qs7 qs8 qs9 qs10 qs11 qs12 qs13 qs14 VDD VSS ms_cnt_s
XCR qr1b clr qr2 qr3 qr4 qr5 qr6 qr7 qr8 qr9 VDD VSS ms_cnt_r

* terminal-count detector, EOC latch and RUN gate
XTCD rout qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7 qr8 qr9 mode go clr eoc run VDD VSS ms_tcd

* up-shifters, COUNT[14:0] and EOC
XU0 qs0 CNT_H0 VDD VHOST VSS ms_lsh
XU1 qs1 CNT_H1 VDD VHOST VSS ms_lsh
XU2 qs2 CNT_H2 VDD VHOST VSS ms_lsh
XU3 qs3 CNT_H3 VDD VHOST VSS ms_lsh
XU4 qs4 CNT_H4 VDD VHOST VSS ms_lsh
XU5 qs5 CNT_H5 VDD VHOST VSS ms_lsh
XU6 qs6 CNT_H6 VDD VHOST VSS ms_lsh
XU7 qs7 CNT_H7 VDD VHOST VSS ms_lsh
XU8 qs8 CNT_H8 VDD VHOST VSS ms_lsh
XU9 qs9 CNT_H9 VDD VHOST VSS ms_lsh
XU10 qs10 CNT_H10 VDD VHOST VSS ms_lsh
XU11 qs11 CNT_H11 VDD VHOST VSS ms_lsh
XU12 qs12 CNT_H12 VDD VHOST VSS ms_lsh
XU13 qs13 CNT_H13 VDD VHOST VSS ms_lsh
XU14 qs14 CNT_H14 VDD VHOST VSS ms_lsh
XUE eoc EOC_H VDD VHOST VSS ms_lsh

* Estimated wire loads outside the drawn core, at 0.1 fF/um of route. ms_core is not drawn: the
* estimate places the sensing counter as a row of 13 flip-flops (16 um each, about 210 um), the
* reference counter and ms_tcd beside ms_osc (60.6 x 35.6 um), and the 16 up-shifters in a row
* along the host edge, so a count bit runs about 100 um to its shifter.
XCW1 run VSS cparasitic c=4f    ; RUN to both ring enables, ~40 um
XCW2 clr VSS cparasitic c=50f   ; CLR to 27 flip-flop clears along both counters, ~500 um
XCW3 go VSS cparasitic c=2f     ; ~20 um
XCW4 mode VSS cparasitic c=2f   ; ~20 um
XCW5 rout VSS cparasitic c=2f   ; ROUT from ms_osc to the EOC latch, ~20 um
XCWS0 qs0 VSS cparasitic c=10f  ; ms_osc's count bits to their shifters, ~100 um
XCWS1 qs1 VSS cparasitic c=10f
XCWSB qs1b VSS cparasitic c=2f  ; to the sensing counter's first flip-flop, ~20 um
XCWR0 qr0 VSS cparasitic c=6f   ; ms_osc's reference bits to ms_tcd's AND tree, ~60 um
XCWR1 qr1 VSS cparasitic c=6f
XCWRB qr1b VSS cparasitic c=2f  ; to the reference counter's first flip-flop, ~20 um
XCWE eoc VSS cparasitic c=10f   ; EOC to its shifter, ~100 um
* sensing count bits Q2..Q14 from their flip-flops to the shifters, ~100 um each
XCWS2 qs2 VSS cparasitic c=10f
XCWS3 qs3 VSS cparasitic c=10f
XCWS4 qs4 VSS cparasitic c=10f
XCWS5 qs5 VSS cparasitic c=10f
XCWS6 qs6 VSS cparasitic c=10f
XCWS7 qs7 VSS cparasitic c=10f
XCWS8 qs8 VSS cparasitic c=10f
XCWS9 qs9 VSS cparasitic c=10f
XCWS10 qs10 VSS cparasitic c=10f
XCWS11 qs11 VSS cparasitic c=10f
XCWS12 qs12 VSS cparasitic c=10f
XCWS13 qs13 VSS cparasitic c=10f
XCWS14 qs14 VSS cparasitic c=10f
* reference count bits Q2..Q9 to ms_tcd's AND tree beside the counter, ~60 um each
XCWR2 qr2 VSS cparasitic c=6f
XCWR3 qr3 VSS cparasitic c=6f
XCWR4 qr4 VSS cparasitic c=6f
XCWR5 qr5 VSS cparasitic c=6f
XCWR6 qr6 VSS cparasitic c=6f
XCWR7 qr7 VSS cparasitic c=6f
XCWR8 qr8 VSS cparasitic c=6f
XCWR9 qr9 VSS cparasitic c=6f
.ends ms_core
