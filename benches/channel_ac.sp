khafe channel insertion loss between 50 ohm ports
* ---------------------------------------------------------------
* channel_ac.sp    Differential insertion loss of the channel
* ---------------------------------------------------------------
.include ../channel/khafe_channel.sp

* ---------------------------------------------------------------
* 50 ohm ports
* ---------------------------------------------------------------
* source
Vsp   sp   0     dc 0 ac  0.5
Vsn   sn   0     dc 0 ac -0.5
Rsp   sp   ip    50
Rsn   sn   in    50
* channel
Xch   ip   in    op   on   0   khafe_channel
* load
Rlp   op   0     50
Rln   on   0     50

.ac dec 200 10meg 20g

.control
run
* s21 = 2 v(out)/v(source), differential
let s21   = 2*(v(op)-v(on))/(v(sp)-v(sn))
let il_db = -db(s21)
meas ac il4  find il_db at=4g
meas ac il8  find il_db at=8g
meas ac il16 find il_db at=16g
echo "il_4g_db = $&il4"
echo "il_8g_db = $&il8"
echo "il_16g_db = $&il16"
wrdata channel_loss.txt il_db
.endc
.end
