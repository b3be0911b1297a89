* GALIA trim search

* Production test at 27 C and 1.2 V: FAST, PD released, a DC photocurrent of
* 10 uA raised by half a step (about 4 % at the codes where slow parts land),
* so the code found is the nearest one and not a whole step below it. The
* deck gates its own PD and signal sources with searching.
.param searching=0
.param test_ua=10.2
.csparam corner_supply={vdd}

.control
* keep the corner's supply, since alterparam changes what csparam reads
set corner_vdd = "$&corner_supply"
alterparam vdd = 1.2
alterparam searching = 1

* find the highest code whose threshold lies below the test current, most
* significant bit first
set trim_code = 0
set search_bias_mv = 1000
foreach weight 8 4 2 1
  let trial = $trim_code + $weight
  alterparam trim = $&trial
  reset
  option temp = 27
  op
  if v(dout) > 0.6
    set trim_code = "$&trial"
  end

  * keep the lowest voltage on the bias resistor, which shows that every
  * operating point found the bias running
  let bias_mv = v(xrx.xopen.xbias.ns) * 1000
  if bias_mv < $search_bias_mv
    set search_bias_mv = "$&bias_mv"
  end
end
echo "trim_code = $trim_code"
echo "search_bias_mv = $search_bias_mv"

* back to the corner, with the code found and the mismatch kept
alterparam vdd = $corner_vdd
alterparam trim = $trim_code
alterparam searching = 0
reset
.endc
