* logic held at code 128 with the sense and reference nodes on VRST and RST low, in normal
* mode after DONE (calmode = 0) or calibration mode (calmode = 1), each line through a stdcell
* buffer as the logic drives it
Vcalin calin 0 DC {calmode*vdd}
Vdonein donein 0 DC {(1-calmode)*vdd}
xbcal cal calin vdd 0 sg13g2_buf_1
xbres res vdd vdd 0 sg13g2_buf_1
xbstb stb 0 vdd 0 sg13g2_buf_1
xbhalf half calin vdd 0 sg13g2_buf_1
xbd7 d7 vdd vdd 0 sg13g2_buf_1
xbd6 d6 0 vdd 0 sg13g2_buf_1
xbd5 d5 0 vdd 0 sg13g2_buf_1
xbd4 d4 0 vdd 0 sg13g2_buf_1
xbd3 d3 0 vdd 0 sg13g2_buf_1
xbd2 d2 0 vdd 0 sg13g2_buf_1
xbd1 d1 0 vdd 0 sg13g2_buf_1
xbd0 d0 0 vdd 0 sg13g2_buf_1
xbrst rst 0 vdd 0 sg13g2_buf_1
xbdone done donein vdd 0 sg13g2_buf_1

* comparator output into the logic's input buffer
xbcmp cmpo cmp vdd 0 sg13g2_buf_1
