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

The sweep ran on 2026-12-22 at commit 7876dcd (`make mode-race`, 36 runs).
Every case met all three conditions; none failed. The edge is in ns from the
spike's rising edge, and the width is the narrowest phase_w pulse of the run
(none where no spike fired), beside the undisturbed width. A power_down rise
just before the spike lengthens phase_w by up to 4 ns at slow, because the
comparator's tail turns off and its output recovers later; it never
shortens it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Time, ns
     - Count error
     - Change
     - Runts
     - phase_w, ns
     - Undisturbed, ns
   * - slow
     - gr falls
     - -40
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - gr falls
     - -30
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - gr falls
     - -20
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - gr falls
     - -10
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - gr falls
     - -5
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - gr falls
     - 0
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - gr falls
     - 2
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - gr falls
     - 5
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - gr falls
     - 10
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - slow
     - power_down rises
     - -40
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - power_down rises
     - -30
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - power_down rises
     - -20
     - 0
     - 0
     - 0
     - none
     - 17.8
   * - slow
     - power_down rises
     - -10
     - 0
     - 1
     - 0
     - 21.8
     - 17.8
   * - slow
     - power_down rises
     - -5
     - 0
     - 1
     - 0
     - 20.0
     - 17.8
   * - slow
     - power_down rises
     - 0
     - 0
     - 1
     - 0
     - 18.7
     - 17.8
   * - slow
     - power_down rises
     - 2
     - 0
     - 1
     - 0
     - 18.3
     - 17.8
   * - slow
     - power_down rises
     - 5
     - 0
     - 1
     - 0
     - 17.9
     - 17.8
   * - slow
     - power_down rises
     - 10
     - 0
     - 1
     - 0
     - 17.8
     - 17.8
   * - fast
     - gr falls
     - -40
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - gr falls
     - -30
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - gr falls
     - -20
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - gr falls
     - -10
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - gr falls
     - -5
     - 0
     - 1
     - 0
     - 13.1
     - 13.1
   * - fast
     - gr falls
     - 0
     - 0
     - 1
     - 0
     - 13.1
     - 13.1
   * - fast
     - gr falls
     - 2
     - 0
     - 1
     - 0
     - 13.1
     - 13.1
   * - fast
     - gr falls
     - 5
     - 0
     - 1
     - 0
     - 13.0
     - 13.1
   * - fast
     - gr falls
     - 10
     - 0
     - 1
     - 0
     - 13.1
     - 13.1
   * - fast
     - power_down rises
     - -40
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - power_down rises
     - -30
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - power_down rises
     - -20
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - power_down rises
     - -10
     - 0
     - 0
     - 0
     - none
     - 13.1
   * - fast
     - power_down rises
     - -5
     - 0
     - 1
     - 0
     - 14.8
     - 13.1
   * - fast
     - power_down rises
     - 0
     - 0
     - 1
     - 0
     - 13.8
     - 13.1
   * - fast
     - power_down rises
     - 2
     - 0
     - 1
     - 0
     - 13.5
     - 13.1
   * - fast
     - power_down rises
     - 5
     - 0
     - 1
     - 0
     - 13.1
     - 13.1
   * - fast
     - power_down rises
     - 10
     - 0
     - 1
     - 0
     - 13.1
     - 13.1
