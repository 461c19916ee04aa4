# channel: the skin cells' band left the loss short at low frequency

Seen: the first ladder (R-L cells sampling sqrt(jw) from 1 MHz to 300 GHz) lost 0.06 dB less than
the analytic line from 10 MHz to 6 GHz (vepod/channel.py, ABCD of the ladder against the line).

Cause: the cells realise sqrt(s) = (1/pi) integral over ln x of s sqrt(x)/(s + x). Cutting the
integral at the band's lower edge x_lo drops the cells below it, which are resistive at any
frequency well above x_lo and sum to 2 K sqrt(w_lo)/pi. That share falls only as sqrt(w_lo/w):
28 % of the skin resistance at 10 MHz, 2.8 % at 1 GHz, still 1 % at 6.4 GHz.

Fix: add that sum (the tail) to R0, and move the band's lower edge to 100 kHz so that the tail is
3.8 ohm/m beside r0 = 22.9 ohm/m. The ladder then follows the law within 0.7 % from 300 kHz to
20 GHz; its DC resistance is r0 + tail, 1.33 ohm for the 50 mm (said so in channel.sp).
