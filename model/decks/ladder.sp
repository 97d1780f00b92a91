model ladder: tap ratio, string current and feedback-port resistance of each code
.include $ROOT/benches/lib/tap_select.inc
* The test current only has an AC part, so the operating point is the unloaded tap's.
iport 0 fb dc 0 ac 1

.control
setplot const
let index = 0
while index < 22
  alterparam code = $&index
  reset
  op
  let ratio = v(fb) / v(vout)
  let current = -i(vout)
  echo "tap_ratio_$&index = $&ratio"
  echo "string_current_$&index = $&current"
  ac lin 1 1 1
  let port = real(v(fb))
  echo "port_resistance_$&index = $&port"
  setplot const
  let index = index + 1
end
.endc
.end
