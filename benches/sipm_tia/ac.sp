* sipm_tia ac: transimpedance at 1 MHz, bandwidth and supply current
xdut in out vdd 0 sipm_tia
vdd vdd 0 {vdd}
iin 0 in dc 0 ac 1
cdet in 0 {cdet}
cload out 0 {cload}
.control
op
let idd = -i(vdd) * 1e3
echo idd_ma = $&idd
ac dec 100 10k 5g
let zt = mag(v(out))
meas ac zt_ohm find zt at=1e6
let lim = zt_ohm / sqrt(2)
meas ac bw_hz when zt=lim fall=1
let zt_kohm = zt_ohm / 1e3
let bw_mhz = bw_hz / 1e6
echo zt_kohm = $&zt_kohm
echo bw_mhz = $&bw_mhz
.endc
.end
