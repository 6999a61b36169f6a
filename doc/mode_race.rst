=============================================================================
mode_race.rst : gr and power_down edges against a spike, full sweep
=============================================================================

1 Method
========

`make mode-race` runs benches/mode_race.sp at the slow and fast corners
with gr falling (which = 0) or power_down rising (which = 1) at edge times
of -40, -30, -20, -10, -5, 0, 2, 5 and 10 ns from the rising edge of the
first spike. Each case must move the count by 0 or 1, agree
with the spikes seen, and show no phase_w pulse narrower than 80% of an
undisturbed one. CI runs four of these edge times (-40, -5, 5 and 10 ns).

2 Results
=========

RESULTS
