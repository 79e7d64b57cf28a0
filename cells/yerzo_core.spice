.subckt yerzo_core INP INN OUT PH PHR PD RANGE VBP VBN VNR PD_H PD_HB RANGE_H RANGE_HB VDDA VDDD VSS

* LEVEL SHIFTERS
Xshift_ph PH PH_H PH_HB VDDD VDDA VSS yerzo_level_shifter
Xshift_phr PHR PHR_H PHR_HB VDDD VDDA VSS yerzo_level_shifter
Xshift_pd PD PD_H PD_HB VDDD VDDA VSS yerzo_level_shifter
Xshift_range RANGE RANGE_H RANGE_HB VDDD VDDA VSS yerzo_level_shifter

* AMPLIFIERS
Xmain INP INN N1 VNR OUT VBP PD_H PD_HB VDDA VSS yerzo_main_amp
Xnull AP INN N2 VNR AOUT VBP VBN PD_H PD_HB VDDA VSS yerzo_null_amp

* SWITCHES, CA AND CB
Xswitches PH_H PHR_H INP INN AP AOUT N1 N2 VNR VDDA VSS yerzo_switches

.ends yerzo_core
