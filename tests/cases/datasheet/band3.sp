quollsynth band3 at tt
* test input for tests/test_datasheet_plots.py: the control block of a vco bench sweep
.control
set wr_singlescale
let index = 0
foreach v 0.200000 0.275000 0.350000 0.425000 0.500000
  alterparam vc = $v
  reset
  tran 1p 2.000e-09 0 2.5p
  wrdata band3_{$&index}.txt v(osc) i(vring)
  let index = index + 1
end
.endc
