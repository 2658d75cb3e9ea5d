Arkod driver core alone as the port's follower, loop gain at both modes and nine output levels
* The drawn core is this configuration's one cell. Its neighbours are schematics included here, as in
* the port: the bias generator with the shifters of its enable and mode inputs, and the shifter of hold.
.include ../analog/level_shifter.sp
.include ../analog/bias_generator.sp
.include fixture/loop_gain.inc
.end
