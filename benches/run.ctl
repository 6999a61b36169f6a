* -----------------------------------------------------------------------------
* run.ctl : transient to t_end with maximum step t_max
* -----------------------------------------------------------------------------
* At the fast corner ngspice stops within 2 ns when started from the
* fixture's initial values (uic), and elsewhere the operating point fails for
* some mismatch samples or takes minutes, so the start depends on the corner.
*
* t_max bounds the step on quiet ramps and holds only. Spikes, writes and
* reads are stepped by the error control far below it, so most benches use
* 20 ns. The race benches keep 2 ns, which resolves a runt of the 5 to 6 ns
* phase_w pulse and keeps their step history at the bisected decision
* point.
if start_from_op
  tran 1n $&t_end 0 $&t_max
else
  tran 1n $&t_end 0 $&t_max uic
end
