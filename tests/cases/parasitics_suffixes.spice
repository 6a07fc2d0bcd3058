* One value of 1.5 pF on each net, written in every form
.subckt scales VSS A B C D E F G H
CA A VSS 1.5p
CB B VSS 1500f
CC C VSS 1.5e-12
CD D VSS 0.0015n
CE E VSS 1.5e-6u
CF F VSS 1.5e-9m
CG G VSS 1.5e-18meg
CH H VSS 1.5PF
.ends scales
