walkphase dac alone, each group steered to tail_p on its own copy
vdd hi 0 DC {vdd}
vlo lo 0 DC 0

* every copy takes 368 uA into its diode, 46 uA for each unit, and holds its tails at 0.9 V
.subckt copy ph nh p0 n0 d0 p1 n1 d1 p2 n2 d2 p3 n3 d3
iref 0 ref DC 368u
vtail_p tail_p 0 DC 0.9
vtail_n tail_n 0 DC 0.9
vdump dump 0 DC 0.9
xdac ph nh p0 n0 d0 p1 n1 d1 p2 n2 d2 p3 n3 d3 ref tail_p tail_n dump 0 dac
.ends

* groups not under test are dumped, the half unit goes to tail_n
xh hi lo lo lo hi lo lo hi lo lo hi lo lo hi copy
x0 lo hi hi lo lo lo lo hi lo lo hi lo lo hi copy
x1 lo hi lo lo hi hi lo lo lo lo hi lo lo hi copy
x2 lo hi lo lo hi lo lo hi hi lo lo lo lo hi copy
x3 lo hi lo lo hi lo lo hi lo lo hi hi lo lo copy

.control
set num_threads=1
op
let current_h = -i(v.xh.vtail_p)
let current_0 = -i(v.x0.vtail_p)
let current_1 = -i(v.x1.vtail_p)
let current_2 = -i(v.x2.vtail_p)
let current_3 = -i(v.x3.vtail_p)
let total = current_h + current_0 + current_1 + current_2 + current_3
let half_unit = total / 31
let error_h = 100 * (current_h / half_unit - 1)
let error_0 = 100 * (current_0 / (2 * half_unit) - 1)
let error_1 = 100 * (current_1 / (4 * half_unit) - 1)
let error_2 = 100 * (current_2 / (8 * half_unit) - 1)
let error_3 = 100 * (current_3 / (16 * half_unit) - 1)
let worst = abs(error_h)
if abs(error_0) > worst
  let worst = abs(error_0)
end
if abs(error_1) > worst
  let worst = abs(error_1)
end
if abs(error_2) > worst
  let worst = abs(error_2)
end
if abs(error_3) > worst
  let worst = abs(error_3)
end
let weight_error_pct = worst
let full_scale_ratio = total / 368u
print error_h error_0 error_1 error_2 error_3
print weight_error_pct full_scale_ratio
.endc
.end
