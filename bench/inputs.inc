* Bench supplies and range input

* supplies, the receiver's own apart from the bench's
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* range inputs through kit buffers, TURBO low unless a row sets it
.param turbo=0
vrangesource rangesource 0 {fast*vdd}
xrangebuffer range rangesource vbench 0 sg13g2_buf_1
vturbosource turbosource 0 {turbo*vdd}
xturbobuffer turbo turbosource vbench 0 sg13g2_buf_1

* power-down input through a kit buffer, its source set by the deck
xpdbuffer pd pdsource vbench 0 sg13g2_buf_1

* trim code through kit buffers, 8 unless a row sets another
.param trim=8
vtrim3source trim3source 0 {vdd*floor(trim/8)}
vtrim2source trim2source 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1source trim1source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0source trim0source 0 {vdd*(trim-2*floor(trim/2))}
xtrim3buffer trim3 trim3source vbench 0 sg13g2_buf_1
xtrim2buffer trim2 trim2source vbench 0 sg13g2_buf_1
xtrim1buffer trim1 trim1source vbench 0 sg13g2_buf_1
xtrim0buffer trim0 trim0source vbench 0 sg13g2_buf_1
