* DRAM end: victim, two neighbours and both strobe legs, with their channel

.subckt hydas_dram_end V2 V1 V0 A2 A1 A0 B2 B1 B0 SP SN DQ STBP STBN VDDQ VSS
+ cend_rx=145f
xvictim V2 V1 V0 near1 VDDQ VSS pod_driver
xleft A2 A1 A0 near0 VDDQ VSS pod_driver
xright B2 B1 B0 near2 VDDQ VSS pod_driver
xstrobep SP SP SP nearp VDDQ VSS pod_driver
xstroben SN SN SN nearn VDDQ VSS pod_driver

xdq near0 near1 near2 left DQ right channel_dq cend_rx={cend_rx}
xlinep nearp STBP channel_line cend_rx={cend_rx}
xlinen nearn STBN channel_line cend_rx={cend_rx}

* neighbours end in the controller's terminations
xpadleft left VDDQ VDDQ VSS pad_rx
xpadright right VDDQ VDDQ VSS pad_rx
.ends hydas_dram_end
