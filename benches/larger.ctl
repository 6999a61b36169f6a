* -----------------------------------------------------------------------------
* larger.ctl : the larger of two figures
* -----------------------------------------------------------------------------
* Needs larger_first and larger_second. Gives larger. The sum is formed
* first because a comparison with a missing vector is only false.
let larger_both = larger_first + larger_second
let larger = larger_first
if larger_second gt larger
  let larger = larger_second
end
