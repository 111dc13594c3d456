Reference amplifier loops, broken at the buffer's output strap and the follower's feedback gate strap
.include loop_setup.inc

* Voltage and current injection at each strap (double injection), with both
* arrays at code 255 into their outputs. The voltage source shorts the strap.
Vinject_buffer vref_sink xreference.xbuffer.output dc 0 ac 0
Iinject_buffer 0 xreference.xbuffer.output dc 0 ac 0
Vinject_follower xreference.xfollower.feedback vref_source dc 0 ac 0
Iinject_follower 0 vref_source dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Save only what the gains need, because every ac analysis otherwise keeps every node
* of the extracted array, and eight runs at once ran out of memory.
save v(vref_sink) v(xreference.xbuffer.output) v(vref_source) v(xreference.xfollower.feedback)
save i(vinject_buffer) i(vinject_follower)

* Deselect the transient operating point, so a start that gmin and source stepping
* cannot solve fails the run instead of returning an unsettled state.
optran 0 1 1 0 10u 0

* Inject into both loops at once, so two ac analyses serve both. The loops share only
* ideal supplies and the bias nodes. With the buffer broken at its feedback gate, each
* margin at tt came within 0.3 deg of injecting into its loop alone.

* keep the voltage-injection gains across the second analysis
setplot const
let buffer_real = vector(1)
let buffer_imag = vector(1)
let follower_real = vector(1)
let follower_imag = vector(1)

* voltage injection
alter vinject_buffer ac = 1
alter vinject_follower ac = 1
ac dec 20 1k 1g
let buffer_voltage = -v(xreference.xbuffer.output)/v(vref_sink)
let follower_voltage = -v(vref_source)/v(xreference.xfollower.feedback)
let const.buffer_real = real(buffer_voltage)
let const.buffer_imag = imag(buffer_voltage)
let const.follower_real = real(follower_voltage)
let const.follower_imag = imag(follower_voltage)
alter vinject_buffer ac = 0
alter vinject_follower ac = 0

* current injection
alter iinject_buffer ac = 1
alter iinject_follower ac = 1
ac dec 20 1k 1g
let buffer_forward = -i(vinject_buffer)
let follower_forward = -i(vinject_follower)
let buffer_current = (1 - buffer_forward)/buffer_forward
let follower_current = (1 - follower_forward)/follower_forward

* combine with Middlebrook's formula and write the pairs for the margin script
* Add a zero from this plot, so every column takes its frequency scale.
let zero = v(vref_sink)*0
let buffer_voltage = zero + const.buffer_real + j(const.buffer_imag)
let follower_voltage = zero + const.follower_real + j(const.follower_imag)
let buffer_loop = (buffer_voltage*buffer_current - 1)/(buffer_voltage + buffer_current + 2)
let follower_loop = (follower_voltage*follower_current - 1)/(follower_voltage + follower_current + 2)
let real_buffer = real(buffer_loop)
let imag_buffer = imag(buffer_loop)
let real_follower = real(follower_loop)
let imag_follower = imag(follower_loop)
wrdata reference_loop_gain.txt real_buffer imag_buffer real_follower imag_follower
.endc

.end
