* ----------------------------------------------------------------------------
* lf.spice : ideal third-order loop filter (bench only)
* ----------------------------------------------------------------------------
.subckt lf in out vss
r1 in  mid 9.8k
c1 mid vss 81p
c2 in  vss 2.8p
r3 in  out 5.7k
c3 out vss 1.4p
.ends lf
