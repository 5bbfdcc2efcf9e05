* Read checks of the access testbench, rows 62 and 63
* The including deck must run the transient and set half (the Q threshold) in
* an earlier .control block.
.control

* CLK edges of the timed reads, 20 ns and 28 ns
meas tran tclk62 when v(clk)=$&half rise=1
meas tran tclk63 when v(clk)=$&half rise=2

* Q before and after each timed read, just before the next CLK edge
meas tran q_start find v(q) at=19.9n
meas tran q62 find v(q) at=27.8n
meas tran q63 find v(q) at=35.8n
let rise_ok = (q_start lt half) * (q62 gt half)
let fall_ok = (q62 gt half) * (q63 lt half)
let read_ok = rise_ok * fall_ok

* rising Q, row 62
* A read whose Q is wrong leaves its time out, because a failed measure keeps
* the value of an earlier one.
if rise_ok gt 0
  meas tran tq62 when v(q)=$&half rise=last from=20n to=27.8n
  let access_rise_ns = (tq62 - tclk62) * 1e9
  echo "access_rise_ns = $&access_rise_ns"
end

* falling Q, row 63
if fall_ok gt 0
  meas tran tq63 when v(q)=$&half fall=last from=28n to=35.8n
  let access_fall_ns = (tq63 - tclk63) * 1e9
  echo "access_fall_ns = $&access_fall_ns"
end

* slower edge
if read_ok gt 0
  let access_ns = access_rise_ns
  if access_fall_ns gt access_ns
    let access_ns = access_fall_ns
  end
  echo "access_ns = $&access_ns"
end
echo "read_ok = $&read_ok"
.endc
