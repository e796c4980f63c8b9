* receiver of one DQ bit and its strobe path

* pad, CTLE, threshold DACs and both slicer banks
.subckt hydas_rx_data DQ VTT VREF IBIAS TRIM BST2 BST1 BST0
+ C00_6 C00_5 C00_4 C00_3 C00_2 C00_1 C00_0
+ C01_6 C01_5 C01_4 C01_3 C01_2 C01_1 C01_0
+ C02_6 C02_5 C02_4 C02_3 C02_2 C02_1 C02_0
+ C10_6 C10_5 C10_4 C10_3 C10_2 C10_1 C10_0
+ C11_6 C11_5 C11_4 C11_3 C11_2 C11_1 C11_0
+ C12_6 C12_5 C12_4 C12_3 C12_2 C12_1 C12_0
+ CLK0 CLK1 D02 D01 D00 D12 D11 D10 OUTP OUTN VDD VDDQ VSS
xpad DQ VTT VDDQ VSS pad_rx
xctle DQ VREF BST2 BST1 BST0 TRIM IBIAS OUTP OUTN VDD VDDQ VSS ctle
* VLOW and VHIGH stay unused: an outer slicer's threshold pair away from the
* data pair's common mode loses threshold gain and gains offset
xdac00 C00_6 C00_5 C00_4 C00_3 C00_2 C00_1 C00_0 vth00 vmid00 vlow00 vhigh00 VDD VSS dac
xdac01 C01_6 C01_5 C01_4 C01_3 C01_2 C01_1 C01_0 vth01 vmid01 vlow01 vhigh01 VDD VSS dac
xdac02 C02_6 C02_5 C02_4 C02_3 C02_2 C02_1 C02_0 vth02 vmid02 vlow02 vhigh02 VDD VSS dac
xdac10 C10_6 C10_5 C10_4 C10_3 C10_2 C10_1 C10_0 vth10 vmid10 vlow10 vhigh10 VDD VSS dac
xdac11 C11_6 C11_5 C11_4 C11_3 C11_2 C11_1 C11_0 vth11 vmid11 vlow11 vhigh11 VDD VSS dac
xdac12 C12_6 C12_5 C12_4 C12_3 C12_2 C12_1 C12_0 vth12 vmid12 vlow12 vhigh12 VDD VSS dac
xbank0 OUTP OUTN vth02 vth01 vth00 vmid02 vmid01 vmid00 CLK0 D02 D01 D00 VDD VSS slicer_bank
xbank1 OUTP OUTN vth12 vth11 vth10 vmid12 vmid11 vmid10 CLK1 D12 D11 D10 VDD VSS slicer_bank

* estimated wires
xwire_outp OUTP VSS cparasitic c=12f
xwire_outn OUTN VSS cparasitic c=12f
xwire_vref VREF VSS cparasitic c=10f
.ends hydas_rx_data

* strobe pads to bank clocks and divided clocks
.subckt hydas_rx_clock STBP STBN VTT IBIAS EN HS RSTB DLY5 DLY4 DLY3 DLY2 DLY1 DLY0
+ CLK0 CLK1 CK500 CK250 VDD VDDQ VSS
xpadp STBP VTT VDDQ VSS pad_rx
xpadn STBN VTT VDDQ VSS pad_rx
xstrobe STBP STBN IBIAS EN ckp_rx ckn_rx VDD VDDQ VSS strobe_rx
xdelay ckp_rx ckn_rx DLY5 DLY4 DLY3 DLY2 DLY1 DLY0 HS ckp ckn VDD VSS strobe_dly
xbuffer ckp ckn EN CLK0 CLK1 ckd VDD VSS clk_buf
xdivider ckd RSTB CK500 CK250 VDD VSS clk_div

* estimated wires
xwire_ckp ckp_rx VSS cparasitic c=5f
xwire_ckn ckn_rx VSS cparasitic c=5f
xwire_clk0 CLK0 VSS cparasitic c=15f
xwire_clk1 CLK1 VSS cparasitic c=25f
xwire_ck500 CK500 VSS cparasitic c=15f
xwire_ck250 CK250 VSS cparasitic c=20f
.ends hydas_rx_clock

* six demuxes, both banks retimed on CLK1, so the CLK1 bank carries the
* older decision of each pair of UIs
.subckt hydas_rx_demux D02 D01 D00 D12 D11 D10 CLK1 CK500 CK250
+ Q00_3 Q00_2 Q00_1 Q00_0
+ Q01_3 Q01_2 Q01_1 Q01_0
+ Q02_3 Q02_2 Q02_1 Q02_0
+ Q10_3 Q10_2 Q10_1 Q10_0
+ Q11_3 Q11_2 Q11_1 Q11_0
+ Q12_3 Q12_2 Q12_1 Q12_0
+ VDD VSS
xdemux00 D00 CLK1 CK500 CK250 Q00_3 Q00_2 Q00_1 Q00_0 VDD VSS demux
xdemux01 D01 CLK1 CK500 CK250 Q01_3 Q01_2 Q01_1 Q01_0 VDD VSS demux
xdemux02 D02 CLK1 CK500 CK250 Q02_3 Q02_2 Q02_1 Q02_0 VDD VSS demux
xdemux10 D10 CLK1 CK500 CK250 Q10_3 Q10_2 Q10_1 Q10_0 VDD VSS demux
xdemux11 D11 CLK1 CK500 CK250 Q11_3 Q11_2 Q11_1 Q11_0 VDD VSS demux
xdemux12 D12 CLK1 CK500 CK250 Q12_3 Q12_2 Q12_1 Q12_0 VDD VSS demux
.ends hydas_rx_demux

.subckt hydas_rx DQ STBP STBN VTT VDD VDDQ VSS EN TRIM RSTB HS
+ BST2 BST1 BST0 DLY5 DLY4 DLY3 DLY2 DLY1 DLY0
+ C00_6 C00_5 C00_4 C00_3 C00_2 C00_1 C00_0
+ C01_6 C01_5 C01_4 C01_3 C01_2 C01_1 C01_0
+ C02_6 C02_5 C02_4 C02_3 C02_2 C02_1 C02_0
+ C10_6 C10_5 C10_4 C10_3 C10_2 C10_1 C10_0
+ C11_6 C11_5 C11_4 C11_3 C11_2 C11_1 C11_0
+ C12_6 C12_5 C12_4 C12_3 C12_2 C12_1 C12_0
+ Q00_3 Q00_2 Q00_1 Q00_0
+ Q01_3 Q01_2 Q01_1 Q01_0
+ Q02_3 Q02_2 Q02_1 Q02_0
+ Q10_3 Q10_2 Q10_1 Q10_0
+ Q11_3 Q11_2 Q11_1 Q11_0
+ Q12_3 Q12_2 Q12_1 Q12_0
+ CK250 OUTP OUTN CLK0 CLK1
xbias EN ibias_ctle ibias_stb vref VDD VDDQ VSS rx_bias
xdata DQ VTT vref ibias_ctle TRIM BST2 BST1 BST0
+ C00_6 C00_5 C00_4 C00_3 C00_2 C00_1 C00_0
+ C01_6 C01_5 C01_4 C01_3 C01_2 C01_1 C01_0
+ C02_6 C02_5 C02_4 C02_3 C02_2 C02_1 C02_0
+ C10_6 C10_5 C10_4 C10_3 C10_2 C10_1 C10_0
+ C11_6 C11_5 C11_4 C11_3 C11_2 C11_1 C11_0
+ C12_6 C12_5 C12_4 C12_3 C12_2 C12_1 C12_0
+ CLK0 CLK1 d02 d01 d00 d12 d11 d10 OUTP OUTN VDD VDDQ VSS hydas_rx_data
xclock STBP STBN VTT ibias_stb EN HS RSTB DLY5 DLY4 DLY3 DLY2 DLY1 DLY0
+ CLK0 CLK1 ck500 CK250 VDD VDDQ VSS hydas_rx_clock
xdemux d02 d01 d00 d12 d11 d10 CLK1 ck500 CK250
+ Q00_3 Q00_2 Q00_1 Q00_0
+ Q01_3 Q01_2 Q01_1 Q01_0
+ Q02_3 Q02_2 Q02_1 Q02_0
+ Q10_3 Q10_2 Q10_1 Q10_0
+ Q11_3 Q11_2 Q11_1 Q11_0
+ Q12_3 Q12_2 Q12_1 Q12_0
+ VDD VSS hydas_rx_demux
.ends hydas_rx
