differential rc step written with wrdata
vinp inp 0 pulse(0  0.1 10n 100p 100p 1u 2u)
vinn inn 0 pulse(0 -0.1 10n 100p 100p 1u 2u)
rp inp voutp 1k
cp voutp 0 5p
rn inn voutn 1k
cn voutn 0 5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 40n
let vout = v(voutp) - v(voutn)
let vin = v(inp) - v(inn)
wrdata rc_wrdata.txt vout vin
.endc
.end
