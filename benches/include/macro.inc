* MACRO
Xmacro inp inn out iref seq_ph seq_phr seq_pd seq_range seq_ready ready vdda vddd 0 yerzo_analog
