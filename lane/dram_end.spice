* DRAM end: victim and two neighbours on the coupled channel, and both strobe legs

.subckt hydas_dram_dq V2 V1 V0 A2 A1 A0 B2 B1 B0 DQ VDDQ VSS cend_rx=145f
xvictim V2 V1 V0 near1 VDDQ VSS pod_driver
xleft A2 A1 A0 near0 VDDQ VSS pod_driver
xright B2 B1 B0 near2 VDDQ VSS pod_driver
xdq near0 near1 near2 left DQ right channel_dq cend_rx={cend_rx}

* neighbours end in the controller's own terminations
xpadleft left VDDQ VDDQ VSS pad_rx
xpadright right VDDQ VDDQ VSS pad_rx
.ends hydas_dram_dq

.subckt hydas_dram_strobe SP SN STBP STBN VDDQ VSS cend_rx=145f
xstrobep SP SP SP nearp VDDQ VSS pod_driver
xstroben SN SN SN nearn VDDQ VSS pod_driver
xlinep nearp STBP channel_line cend_rx={cend_rx}
xlinen nearn STBN channel_line cend_rx={cend_rx}
.ends hydas_dram_strobe

.subckt hydas_dram_end V2 V1 V0 A2 A1 A0 B2 B1 B0 SP SN DQ STBP STBN VDDQ VSS cend_rx=145f
xdata V2 V1 V0 A2 A1 A0 B2 B1 B0 DQ VDDQ VSS hydas_dram_dq cend_rx={cend_rx}
xstrobe SP SN STBP STBN VDDQ VSS hydas_dram_strobe cend_rx={cend_rx}
.ends hydas_dram_end
