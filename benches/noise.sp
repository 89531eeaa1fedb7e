clatune noise estimate bench
* ==========================================================================
* noise.sp  On-phase noise of each block, high range, n = 15
* ==========================================================================
.include spice/dtgm.sp
.include spice/clkdrv.sp
.include spice/bias.sp
.include spice/opamp.sp
.include spice/integ.sp

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
VDD    vdd   0  {vdd}
IBIAS  vdd   ibias 20u
XBIAS  ibias ib1 ib2 ib3 ib4 iba1 iba2 vcm vb vdd 0 bias
BTEMP  tc    0  V=temper
BCONE  cone  0  V={cint1}

* --------------------------------------------------------------------------
* Cell in the on phase, track closed and steered
* --------------------------------------------------------------------------
* The outputs are held at vcm and their difference is read as a voltage.
XCELL  vcm vcm op on vcm vb vdd vdd 0 vdd 0 ib1 vdd 0 dtgm
VSOP   op    vcm DC 0 AC 1
VSON   on    vcm 0
HCELL  icell 0  poly(2) VSOP VSON 0 1 -1

* --------------------------------------------------------------------------
* Cell Gm0 from a held 100 mV step
* --------------------------------------------------------------------------
VGP    gvp   0  {0.3+0.05}
VGN    gvn   0  {0.3-0.05}
VGTRK  gtrk  0  PWL(0 {vdd} 3n {vdd} 3.1n 0)
VGTRB  gtrkb 0  PWL(0 0 3n 0 3.1n {vdd})
XGM    gvp gvn gop gon vcm vb gtrk gtrk gtrkb vdd 0 ib2 vdd 0 dtgm
VGOP   gop   vcm 0
VGON   gon   vcm 0

* --------------------------------------------------------------------------
* Integrators with their loads, CMFB in its connected phase
* --------------------------------------------------------------------------
VCM1   cm1   0  0
VCM2   cm2   0  {vdd}
XINT1  vg1p vg1n o1p o1n vcm cm1 cm2 iba1 vdd 0 integ cint={cint1}
XINT2  vg2p vg2n o2p o2n vcm cm1 cm2 iba2 vdd 0 integ cint={cint2}

* DC paths of the bench only, open above 10 kHz and noiseless
RD1P   vg1p  o1n  200k noisy=0
RD1N   vg1n  o1p  200k noisy=0
RD2P   vg2p  o2n  200k noisy=0
RD2N   vg2n  o2p  200k noisy=0

* cell outputs on the virtual grounds, three on A1 and one on A2
CC1P   vg1p  0  1.5p
CC1N   vg1n  0  1.5p
CC2P   vg2p  0  0.5p
CC2N   vg2n  0  0.5p

* sampling inputs in track, two on A1 and one on A2 with the 2 pF load
RS1P   o1p   h1p 20 noisy=0
RS1N   o1n   h1n 20 noisy=0
XH1P   h1p   vcm cap_cmim w=103u l=103u
XH1N   h1n   vcm cap_cmim w=103u l=103u
RS2P   o2p   h2p 40 noisy=0
RS2N   o2n   h2n 40 noisy=0
XH2P   h2p   vcm cap_cmim w=73u l=73u
XH2N   h2n   vcm cap_cmim w=73u l=73u
CL2P   o2p   0  2p
CL2N   o2n   0  2p

* injection for the equivalent input current at each virtual ground
IINJ1  vg1n  vg1p DC 0 AC 1
IINJ2  vg2n  vg2p DC 0 AC 0

* hold capacitor for C_H at this corner
VCH    ch    0  DC 0 AC 1
XCH    ch    0  cap_cmim w=73u l=73u

.control
set num_threads=1
op
let temp_c = v(tc)
print temp_c > noise_temp_c.txt
let c_int1 = v(cone)
print c_int1 > noise_c_int1.txt

* cell current noise at 200 kHz and in its white region
noise v(icell) VSOP lin 1 200k 200k
let cell_200k = onoise_spectrum
print cell_200k > noise_cell_200k.txt
noise v(icell) VSOP lin 1 20meg 20meg
let cell_white = onoise_spectrum
print cell_white > noise_cell_white.txt

* equivalent input currents at the virtual grounds, 200 kHz
noise v(o1p,o1n) IINJ1 lin 1 200k 200k
let ieq1 = inoise_spectrum
print ieq1 > noise_ieq1.txt
alter IINJ1 ac=0
alter IINJ2 ac=1
noise v(o2p,o2n) IINJ2 lin 1 200k 200k
let ieq2 = inoise_spectrum
print ieq2 > noise_ieq2.txt

* wideband output noise that the cells hold
noise v(o1p,o1n) IINJ2 dec 20 1meg 2g
let out1_rms = onoise_total
print out1_rms > noise_out1_rms.txt
noise v(o2p,o2n) IINJ2 dec 20 1meg 2g
let out2_rms = onoise_total
print out2_rms > noise_out2_rms.txt

* C_H at this corner
ac lin 1 1meg 1meg
let c_hold = abs(imag(i(vch)))/(2*pi*1e6)
print c_hold > noise_c_hold.txt

* Gm0
tran 10p 10n
meas tran iop find i(vgop) at=9n
meas tran ion find i(vgon) at=9n
let gm0 = (iop - ion)/0.1
print gm0 > noise_gm0.txt

echo "vn_nv is an estimate: on-phase .noise of each block with the held kT/C and op-amp terms added by formula"
.endc
.end
