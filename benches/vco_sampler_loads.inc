* PHASE SAMPLER LOADS
* 2 fF a sampled net: with the clock low through the window a phase_sampler input loads its
* buffer by 1-2 fF. The vco_loaded bench has the 18 samplers in their place: K within 0.15 %,
* centre and idle frequencies within 0.05 %, nonlinearity within 0.02 points, at three to six
* times the CPU
Cs_bp0 bp0 0 2f
Cs_bp1 bp1 0 2f
Cs_bp2 bp2 0 2f
Cs_bp3 bp3 0 2f
Cs_bp4 bp4 0 2f
Cs_q0p q0p 0 2f
Cs_q1p q1p 0 2f
Cs_r0p r0p 0 2f
Cs_r1p r1p 0 2f
Cs_bn0 bn0 0 2f
Cs_bn1 bn1 0 2f
Cs_bn2 bn2 0 2f
Cs_bn3 bn3 0 2f
Cs_bn4 bn4 0 2f
Cs_q0n q0n 0 2f
Cs_q1n q1n 0 2f
Cs_r0n r0n 0 2f
Cs_r1n r1n 0 2f

