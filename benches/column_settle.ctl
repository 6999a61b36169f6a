* -----------------------------------------------------------------------------
* column_settle.ctl : last change of the column word in a read
* -----------------------------------------------------------------------------
* Needs t_on (read rising), tread and half. Raises settle to the time from
* t_on to the last moment that any of q0 to q7 stood on the other side of
* half from its level at tread.
let settle_index = floor(mean(time lt tread) * length(time) + 0.5)
let settle_in    = (time gt t_on) and (time lt tread)
let settle_last  = t_on
let settle_wave  = v(q0) gt half
let settle_last  = max(settle_last, vecmax(time * settle_in * (settle_wave ne settle_wave[settle_index])))
let settle_wave  = v(q1) gt half
let settle_last  = max(settle_last, vecmax(time * settle_in * (settle_wave ne settle_wave[settle_index])))
let settle_wave  = v(q2) gt half
let settle_last  = max(settle_last, vecmax(time * settle_in * (settle_wave ne settle_wave[settle_index])))
let settle_wave  = v(q3) gt half
let settle_last  = max(settle_last, vecmax(time * settle_in * (settle_wave ne settle_wave[settle_index])))
let settle_wave  = v(q4) gt half
let settle_last  = max(settle_last, vecmax(time * settle_in * (settle_wave ne settle_wave[settle_index])))
let settle_wave  = v(q5) gt half
let settle_last  = max(settle_last, vecmax(time * settle_in * (settle_wave ne settle_wave[settle_index])))
let settle_wave  = v(q6) gt half
let settle_last  = max(settle_last, vecmax(time * settle_in * (settle_wave ne settle_wave[settle_index])))
let settle_wave  = v(q7) gt half
let settle_last  = max(settle_last, vecmax(time * settle_in * (settle_wave ne settle_wave[settle_index])))
let settle = max(settle, settle_last - t_on)
