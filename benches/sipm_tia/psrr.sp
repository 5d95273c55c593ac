* sipm_tia psrr: supply ripple over output ripple at 1 MHz
xdut in out vdd 0 sipm_tia
vdd vdd 0 dc {vdd} ac 1
iin 0 in dc 0
cdet in 0 {cdet}
cload out 0 {cload}
.control
ac lin 1 1meg 1meg
let psrr_db = -db(v(out))
echo psrr_db = $&psrr_db
.endc
.end
