* test stand-in: unity-feedback loop with T = a0 / ((1 + s/p1) (1 + s/p2))
.subckt loop_standin y x a0=1000 p1=10k p2=10meg
g1 0 n1 y x 1m
r1 n1 0 {a0 / 1m}
c1 n1 0 {1 / (2 * 3.141592654 * (a0 / 1m) * p1)}
e2 n2 0 n1 0 1
r2 n2 x 1
c2 x 0 {1 / (2 * 3.141592654 * p2)}
.ends loop_standin
