* Bench supplies and range input

* supplies, the receiver's own apart from the bench's
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* The static inputs come through 2 kOhm, about the output resistance of a
* small kit buffer; only PD moves during a run, so it alone is driven by one.

* range inputs, TURBO low unless a row sets it
.param turbo=0
vrangesource rangesource 0 {fast*vdd}
rrangesource range rangesource 2k
vturbosource turbosource 0 {turbo*vdd}
rturbosource turbo turbosource 2k

* power-down input through a kit buffer, its source set by the deck
xpdbuffer pd pdsource vbench 0 sg13g2_buf_1

* trim code, 8 unless a row sets another
.param trim=8
vtrim3source trim3source 0 {vdd*floor(trim/8)}
vtrim2source trim2source 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1source trim1source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0source trim0source 0 {vdd*(trim-2*floor(trim/2))}
rtrim3source trim3 trim3source 2k
rtrim2source trim2 trim2source 2k
rtrim1source trim1 trim1source 2k
rtrim0source trim0 trim0source 2k
