channel insertion loss between 40 ohm ports

.include lane/channel.spice

* victim driven with 2 V behind 40 ohm, so v(f1) is S21
vsource source 0 dc 2 ac 2
rsource source n1 40
rnear0 n0 0 40
rnear2 n2 0 40
xchannel n0 n1 n2 f0 f1 f2 channel_dq pads=0
rfar0 f0 0 40
rfar1 f1 0 40
rfar2 f2 0 40

* the same victim with both end capacitors
vpads pads_source 0 dc 0 ac 2
rpads pads_source p1 40
rpnear0 p0 0 40
rpnear2 p2 0 40
xpads p0 p1 p2 q0 q1 q2 channel_dq
rpfar0 q0 0 40
rpfar1 q1 0 40
rpfar2 q2 0 40

* one strobe line
vline line_source 0 dc 0 ac 2
rline line_source s 40
xline s t channel_line pads=0
rlinefar t 0 40

.control
op
let dc_gain = v(f1)
let s21_dc_db = db(dc_gain)
echo "s21_dc_db = $&s21_dc_db"

ac lin 1 1g 1g
let s21_1ghz_db = db(v(f1))
let s21_pads_1ghz_db = db(v(q1))
let s21_line_1ghz_db = db(v(t))
echo "s21_1ghz_db = $&s21_1ghz_db"
echo "s21_pads_1ghz_db = $&s21_pads_1ghz_db"
echo "s21_line_1ghz_db = $&s21_line_1ghz_db"

* the grid of the pulse check: 4096 points of 5 ps
ac lin 2049 0 100g
let s21 = v(f1)
let s21_pads = v(q1)
wrdata s21.txt s21 s21_pads

* log grid for the loss plot
ac dec 50 10meg 4g
let s21 = v(f1)
wrdata s21_log.txt s21
.endc
.end
