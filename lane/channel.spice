* one section of three coupled lines, 10 ps and 40 ohm at 1 GHz (400 pH, 250 fF)
* most of the loss is dielectric, so that the line stays near 40 ohm from 30 MHz to 4 GHz.
* a skin-dominated ladder of this length would turn resistive below 300 MHz.
.subckt channel_dq_section a0 a1 a2 b0 b1 b2
* series: dc, outer inductance, skin branches
* shunt: capacitance and dielectric branches
r0 a0 s01 50m
l0 s01 s02 158.2p
rskin00 s02 s03 782.4m
lskin00 s02 s03 249p
rskin01 s03 s04 1.565
lskin01 s03 s04 124.5p
rskin02 s04 s05 3.13
lskin02 s04 s05 62.26p
rskin03 s05 b0 6.259
lskin03 s05 b0 31.13p
c0 b0 0 61.55f
rdiel00 b0 d00 1.592e+04
cdiel00 d00 0 80f
rdiel01 b0 d01 3183
cdiel01 d01 0 80f
rdiel02 b0 d02 636.6
cdiel02 d02 0 80f
rdiel03 b0 d03 127.3
cdiel03 d03 0 80f
r1 a1 s11 50m
l1 s11 s12 158.2p
rskin10 s12 s13 782.4m
lskin10 s12 s13 249p
rskin11 s13 s14 1.565
lskin11 s13 s14 124.5p
rskin12 s14 s15 3.13
lskin12 s14 s15 62.26p
rskin13 s15 b1 6.259
lskin13 s15 b1 31.13p
c1 b1 0 49.05f
rdiel10 b1 d10 1.592e+04
cdiel10 d10 0 80f
rdiel11 b1 d11 3183
cdiel11 d11 0 80f
rdiel12 b1 d12 636.6
cdiel12 d12 0 80f
rdiel13 b1 d13 127.3
cdiel13 d13 0 80f
r2 a2 s21 50m
l2 s21 s22 158.2p
rskin20 s22 s23 782.4m
lskin20 s22 s23 249p
rskin21 s23 s24 1.565
lskin21 s23 s24 124.5p
rskin22 s24 s25 3.13
lskin22 s24 s25 62.26p
rskin23 s25 b2 6.259
lskin23 s25 b2 31.13p
c2 b2 0 61.55f
rdiel20 b2 d20 1.592e+04
cdiel20 d20 0 80f
rdiel21 b2 d21 3183
cdiel21 d21 0 80f
rdiel22 b2 d22 636.6
cdiel22 d22 0 80f
rdiel23 b2 d23 127.3
cdiel23 d23 0 80f
* coupling to each neighbour is 5 % of the section inductance and capacitance at 1 GHz.
* k acts on the outer inductance only, hence the larger coefficient.
k01 l0 l1 0.1264
k12 l1 l2 0.1264
cm01 b0 b1 12.5f
cm12 b1 b2 12.5f
.ends channel_dq_section

.subckt channel_line_section a b
r a s1 50m
l s1 s2 158.2p
rskin0 s2 s3 782.4m
lskin0 s2 s3 249p
rskin1 s3 s4 1.565
lskin1 s3 s4 124.5p
rskin2 s4 s5 3.13
lskin2 s4 s5 62.26p
rskin3 s5 b 6.259
lskin3 s5 b 31.13p
c b 0 74.05f
rdiel0 b d0 1.592e+04
cdiel0 d0 0 80f
rdiel1 b d1 3183
cdiel1 d1 0 80f
rdiel2 b d2 636.6
cdiel2 d2 0 80f
rdiel3 b d3 127.3
cdiel3 d3 0 80f
.ends channel_line_section

* 200 fF of pad capacitance at each end. cend_rx is 200 fF less the 54.8 fF that pad_rx
* measures at the mid level at tt, because pad_rx brings its own ESD capacitance.
* pads=0 removes both end capacitors for the S21 and pulse checks.
.subckt channel_dq n0 n1 n2 f0 f1 f2 params: cend_rx=145f pads=1
cdram0 n0 0 {200f*pads}
cdram1 n1 0 {200f*pads}
cdram2 n2 0 {200f*pads}
xs1 n0 n1 n2 m1_0 m1_1 m1_2 channel_dq_section
xs2 m1_0 m1_1 m1_2 m2_0 m2_1 m2_2 channel_dq_section
xs3 m2_0 m2_1 m2_2 m3_0 m3_1 m3_2 channel_dq_section
xs4 m3_0 m3_1 m3_2 m4_0 m4_1 m4_2 channel_dq_section
xs5 m4_0 m4_1 m4_2 m5_0 m5_1 m5_2 channel_dq_section
xs6 m5_0 m5_1 m5_2 m6_0 m6_1 m6_2 channel_dq_section
xs7 m6_0 m6_1 m6_2 m7_0 m7_1 m7_2 channel_dq_section
xs8 m7_0 m7_1 m7_2 m8_0 m8_1 m8_2 channel_dq_section
xs9 m8_0 m8_1 m8_2 m9_0 m9_1 m9_2 channel_dq_section
xs10 m9_0 m9_1 m9_2 m10_0 m10_1 m10_2 channel_dq_section
xs11 m10_0 m10_1 m10_2 m11_0 m11_1 m11_2 channel_dq_section
xs12 m11_0 m11_1 m11_2 m12_0 m12_1 m12_2 channel_dq_section
xs13 m12_0 m12_1 m12_2 m13_0 m13_1 m13_2 channel_dq_section
xs14 m13_0 m13_1 m13_2 m14_0 m14_1 m14_2 channel_dq_section
xs15 m14_0 m14_1 m14_2 m15_0 m15_1 m15_2 channel_dq_section
xs16 m15_0 m15_1 m15_2 m16_0 m16_1 m16_2 channel_dq_section
xs17 m16_0 m16_1 m16_2 m17_0 m17_1 m17_2 channel_dq_section
xs18 m17_0 m17_1 m17_2 m18_0 m18_1 m18_2 channel_dq_section
xs19 m18_0 m18_1 m18_2 m19_0 m19_1 m19_2 channel_dq_section
xs20 m19_0 m19_1 m19_2 m20_0 m20_1 m20_2 channel_dq_section
xs21 m20_0 m20_1 m20_2 m21_0 m21_1 m21_2 channel_dq_section
xs22 m21_0 m21_1 m21_2 m22_0 m22_1 m22_2 channel_dq_section
xs23 m22_0 m22_1 m22_2 m23_0 m23_1 m23_2 channel_dq_section
xs24 m23_0 m23_1 m23_2 m24_0 m24_1 m24_2 channel_dq_section
xs25 m24_0 m24_1 m24_2 m25_0 m25_1 m25_2 channel_dq_section
xs26 m25_0 m25_1 m25_2 m26_0 m26_1 m26_2 channel_dq_section
xs27 m26_0 m26_1 m26_2 m27_0 m27_1 m27_2 channel_dq_section
xs28 m27_0 m27_1 m27_2 m28_0 m28_1 m28_2 channel_dq_section
xs29 m28_0 m28_1 m28_2 m29_0 m29_1 m29_2 channel_dq_section
xs30 m29_0 m29_1 m29_2 m30_0 m30_1 m30_2 channel_dq_section
xs31 m30_0 m30_1 m30_2 m31_0 m31_1 m31_2 channel_dq_section
xs32 m31_0 m31_1 m31_2 m32_0 m32_1 m32_2 channel_dq_section
xs33 m32_0 m32_1 m32_2 m33_0 m33_1 m33_2 channel_dq_section
xs34 m33_0 m33_1 m33_2 m34_0 m34_1 m34_2 channel_dq_section
xs35 m34_0 m34_1 m34_2 m35_0 m35_1 m35_2 channel_dq_section
xs36 m35_0 m35_1 m35_2 f0 f1 f2 channel_dq_section
crx0 f0 0 {cend_rx*pads}
crx1 f1 0 {cend_rx*pads}
crx2 f2 0 {cend_rx*pads}
.ends channel_dq

.subckt channel_line n f params: cend_rx=145f pads=1
cdram n 0 {200f*pads}
xs1 n m1 channel_line_section
xs2 m1 m2 channel_line_section
xs3 m2 m3 channel_line_section
xs4 m3 m4 channel_line_section
xs5 m4 m5 channel_line_section
xs6 m5 m6 channel_line_section
xs7 m6 m7 channel_line_section
xs8 m7 m8 channel_line_section
xs9 m8 m9 channel_line_section
xs10 m9 m10 channel_line_section
xs11 m10 m11 channel_line_section
xs12 m11 m12 channel_line_section
xs13 m12 m13 channel_line_section
xs14 m13 m14 channel_line_section
xs15 m14 m15 channel_line_section
xs16 m15 m16 channel_line_section
xs17 m16 m17 channel_line_section
xs18 m17 m18 channel_line_section
xs19 m18 m19 channel_line_section
xs20 m19 m20 channel_line_section
xs21 m20 m21 channel_line_section
xs22 m21 m22 channel_line_section
xs23 m22 m23 channel_line_section
xs24 m23 m24 channel_line_section
xs25 m24 m25 channel_line_section
xs26 m25 m26 channel_line_section
xs27 m26 m27 channel_line_section
xs28 m27 m28 channel_line_section
xs29 m28 m29 channel_line_section
xs30 m29 m30 channel_line_section
xs31 m30 m31 channel_line_section
xs32 m31 m32 channel_line_section
xs33 m32 m33 channel_line_section
xs34 m33 m34 channel_line_section
xs35 m34 m35 channel_line_section
xs36 m35 f channel_line_section
crx f 0 {cend_rx*pads}
.ends channel_line
