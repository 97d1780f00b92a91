divider: output voltage of each tap through the select tree
.include $ROOT/benches/lib/tap_select.inc

.control
* Results live in the const plot because every reset starts a new one.
setplot const
let tap_volts = vector(22)
let index = 0
while index < 22
  alterparam code = $&index
  reset
  op
  let const.tap_volts[const.index] = 1.2 * v(vout) / v(fb)
  let const.index = const.index + 1
end
setplot const
source $ROOT/benches/lib/step_figures.ngs
let index = 0
while index < 22
  let volts = tap_volts[index]
  echo "tap_v$&index = $&volts"
  let index = index + 1
end
.endc
.end
