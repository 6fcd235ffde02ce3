* the same two fingers extracted without resistance
.subckt core
C0 d vss 4f
C1 s vss 3f
C2 d s 0.6f
C3 a_0_0# vss 0.5f
.ends
