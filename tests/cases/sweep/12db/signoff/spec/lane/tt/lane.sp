* jolt-board-rx lane, 12 dB channel, ctle 12 tap 3 tap2 -4
.end
