* -----------------------------------------------------------------------------
* run.ctl : transient to t_end with maximum step t_max
* -----------------------------------------------------------------------------
* At the fast corner ngspice stops within 2 ns when started from the
* fixture's initial values (uic), and elsewhere the operating point fails for
* some mismatch samples or takes minutes, so the start depends on the corner.
if start_from_op
  tran 1n $&t_end 0 $&t_max
else
  tran 1n $&t_end 0 $&t_max uic
end
