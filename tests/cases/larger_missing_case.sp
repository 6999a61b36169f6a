* larger_missing_case.sp : larger.ctl with its second figure missing
* -----------------------------------------------------------------------------
v1 x 0 1
r1 x 0 1k

.control
op
let larger_first = 48.4
.include ../../benches/larger.ctl
echo "larger = $&larger"
.endc

.end
