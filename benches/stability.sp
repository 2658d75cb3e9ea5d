Arkod follower loop gain, injected at the output, both modes and nine output levels, core with its bias generator
.include fixture/loop_gain.inc
.end
