.subckt yerzo_analog INP INN OUT IREF SEQ_PH SEQ_PHR SEQ_PD SEQ_RANGE SEQ_READY READY VDDA VDDD VSS

* SEQUENCER OUTPUT BUFFERS
Xbuffer_ph PH SEQ_PH VDDD VSS sg13g2_buf_2        ; drive 2: the level shifter's pull-down gates and 10 fF of route in well under 1 ns
Xbuffer_phr PHR SEQ_PHR VDDD VSS sg13g2_buf_2      ; as above
Xbuffer_pd PD SEQ_PD VDDD VSS sg13g2_buf_2        ; as above
Xbuffer_range RANGE SEQ_RANGE VDDD VSS sg13g2_buf_2  ; as above
Xbuffer_ready READY SEQ_READY VDDD VSS sg13g2_buf_2  ; drive 2: READY leaves the macro for the chip's logic

* BIAS AND CORE
Xbias IREF RANGE_H RANGE_HB PD_H PD_HB VBP VBN VNR VDDA VSS yerzo_bias
Xcore INP INN OUT PH PHR PD RANGE VBP VBN VNR PD_H PD_HB RANGE_H RANGE_HB VDDA VDDD VSS yerzo_core

* WIRING
* Estimated route loads until the macro is drawn: the bias lines run to both amplifiers and the
* switch block, about 200 um each.
XCw_vnr VNR VSS cparasitic c=40f
XCw_vbp VBP VSS cparasitic c=40f
XCw_vbn VBN VSS cparasitic c=30f
XCw_ph PH VSS cparasitic c=10f        ; buffered phases cross from the logic edge to the level shifters, about 100 um
XCw_phr PHR VSS cparasitic c=10f      ; as above
XCw_pd PD VSS cparasitic c=10f        ; as above
XCw_range RANGE VSS cparasitic c=10f  ; as above
.ends yerzo_analog
