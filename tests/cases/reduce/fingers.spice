* Two-finger pair, a swapped finger, a lone device and a shorted dummy
.subckt pair a b g vdd vss
X0 a g mid vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.5p as=0.3p pd=3u ps=2u
X1 mid g a vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.5p pd=2u ps=3u
X2 b g mid vss sg13_hv_nmos w=2u l=0.45u ng=2 ad=0.6p as=0.6p pd=4u ps=4u
X3 b g mid vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
X4 vdd vdd vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 ad=0.3p as=0.3p pd=2u ps=2u
C0 a vss 1.5f
.ends pair
