Kaistep DAC array: each group's capacitance to its top plate and its ratio error

* Each plate net is held by its own source. The top plate of one side carries a 1 V ac drive at
* a time, so the current into each bottom-plate source is j w C of that group to that top plate,
* MIM and wiring together. Plate capacitance to VSSA drops out.
* A group of both sides switches as a pair, so its differential weight rests on its own two
* capacitances less its two couplings to the other side's top plate.

vvssa vssa 0 0
vtopp topp 0 dc 0 ac 1
vtopn topn 0 dc 0 ac 0
vbp8 bp8 0 0
vbp7 bp7 0 0
vbp6 bp6 0 0
vbp5 bp5 0 0
vbp4 bp4 0 0
vbp3 bp3 0 0
vbp2 bp2 0 0
vbp1 bp1 0 0
vbp0 bp0 0 0
vbpd bpd 0 0
vbn8 bn8 0 0
vbn7 bn7 0 0
vbn6 bn6 0 0
vbn5 bn5 0 0
vbn4 bn4 0 0
vbn3 bn3 0 0
vbn2 bn2 0 0
vbn1 bn1 0 0
vbn0 bn0 0 0
vbnd bnd 0 0

xdac vssa topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd kaistep_dac

.control
set num_threads=1
let omega = 2 * pi * 1e6

* TOPP DRIVEN, THEN TOPN
ac lin 1 1e6 1e6
alter vtopp ac = 0
alter vtopn ac = 1
ac lin 1 1e6 1e6
foreach group 8 7 6 5 4 3 2 1 0 d
  let cap_p{$group} = imag(ac1.vbp{$group}#branch) / omega
  let cross_n{$group} = imag(ac1.vbn{$group}#branch) / omega
  let cap_n{$group} = imag(ac2.vbn{$group}#branch) / omega
  let cross_p{$group} = imag(ac2.vbp{$group}#branch) / omega
end

* EACH GROUP TO ITS OWN AND THE OTHER TOP PLATE
foreach group 8 7 6 5 4 3 2 1 0 d
  let cap_p{$group}_ff = cap_p{$group} * 1e15
  let cap_n{$group}_ff = cap_n{$group} * 1e15
  let cross_p{$group}_ff = cross_p{$group} * 1e15
  let cross_n{$group}_ff = cross_n{$group} * 1e15
  print cap_p{$group}_ff cap_n{$group}_ff cross_p{$group}_ff cross_n{$group}_ff
  let diff{$group} = cap_p{$group} + cap_n{$group} - cross_p{$group} - cross_n{$group}
end

* RATIO ERRORS OF EACH SIDE AND OF THE PAIR
let total_p = 0
let total_n = 0
let total_d = 0
foreach group 8 7 6 5 4 3 2 1 0 d
  let total_p = total_p + cap_p{$group}
  let total_n = total_n + cap_n{$group}
  let total_d = total_d + diff{$group}
end
let worst_p = 0
let worst_n = 0
let worst_d = 0
foreach bit 8 7 6 5 4 3 2 1 0
  let nominal = 2 ^ ($bit + 1)
  let error_p = abs(1024 * cap_p{$bit} / total_p - nominal)
  let error_n = abs(1024 * cap_n{$bit} / total_n - nominal)
  let error_d = abs(1024 * diff{$bit} / total_d - nominal)
  if error_p > worst_p
    let worst_p = error_p
  end
  if error_n > worst_n
    let worst_n = error_n
  end
  if error_d > worst_d
    let worst_d = error_d
  end
end
let side_p_pf = total_p * 1e12
let side_n_pf = total_n * 1e12
print side_p_pf side_n_pf

* Each value printed as ratio_error_lsb is judged: P side, N side, then the pair.
let ratio_error_lsb = worst_p
print ratio_error_lsb
let ratio_error_lsb = worst_n
print ratio_error_lsb
let ratio_error_lsb = worst_d
print ratio_error_lsb
quit
.endc
.end
