* Bench supplies and range input

* supplies, the receiver's own apart from the bench's
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* range input through a kit buffer
vrangesource rangesource 0 {fast*vdd}
xrangebuffer range rangesource vbench 0 sg13g2_buf_1

* power-down input through a kit buffer, its source set by the deck
xpdbuffer pd pdsource vbench 0 sg13g2_buf_1
