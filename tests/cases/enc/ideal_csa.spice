* an ideal charge amplifier with a CR-RC shaper of tau = 100 ns
* noisy_series and noisy_parallel switch the noise of rs and rp; every other resistor is noiseless
.subckt ideal_csa IN OUT noisy_series=1 noisy_parallel=1

* detector and parallel noise, C = 3 pF with cf
cdet IN 0 2.25p
rp IN 0 1meg noisy={noisy_parallel}

* charge amplifier, series noise in rs
* rf at 1 GOhm decays in 0.75 ms, 7500 tau, so its pole is left uncancelled
rs IN amp 1k noisy={noisy_series}
eamp csa 0 0 amp 1e5
cf IN csa 0.75p
rf IN csa 1g noisy=0

* CR-RC, gain r2/rd = 10
c1 csa diff 100p
rd diff sum 1k noisy=0
eshaper OUT 0 0 sum 1e5
r2 sum OUT 10k noisy=0
c2 sum OUT 10p
.ends
