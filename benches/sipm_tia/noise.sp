* sipm_tia noise: input-referred current noise at 10 MHz
xdut in out vdd 0 sipm_tia
vdd vdd 0 {vdd}
iin 0 in dc 0 ac 1
cdet in 0 {cdet}
cload out 0 {cload}
.control
noise v(out) iin lin 1 10meg 10meg
setplot noise1
let in_pa = inoise_spectrum * 1e12
echo in_pa = $&in_pa
.endc
.end
