TOULA dip comparator held in its band: loop gain between FB and INP
* The regulator is built from the cells of toula_core so that its comparator reads VREF
* through an offset, which holds the comparator part way on while the OTA keeps FB at VREF.
xbias   lvin 0 lvbn toula_bias
xota    lvin 0 lvbn lisense linp lvref lgate lsense ltail toula_ota
xboost  lvin 0 lvbn lsense linp lboostref lgate ltail toula_boost
xpass   lvin lgate lvout lisense toula_pass
xmiller lgate lvout toula_miller
xdiv    lvout lfb 0 ltrim0 ltrim1 ltrim2 toula_divider
* trim register at code 4, 10k drive
rltrim0 ltrim0 0 10k
rltrim1 ltrim1 0 10k
rltrim2 ltrim2 lvout 10k
xcout   lvout 0 toula_cout
* route loads as in spice/toula_core.spice
cw_gate   lgate 0 30f
cw_fb     lfb 0 15f
cw_inp    linp 0 5f
cw_vref   lvref 0 20f
cw_vbn    lvbn 0 10f
cw_isense lisense 0 30f
cw_vout   lvout 0 200f

vlsupply lsupply 0 {vdd}
rlsupply lsupply lvin 1
vlref lrefsrc 0 0.6
rlref lrefsrc lvref 20k
voffset lboostref lvref dc 0
ilload lvout 0 {iload}
vprobe linp lfb dc 0 ac 0
iprobe 0 lfb dc 0 ac 0
.nodeset v(lvout)=1.2 v(lfb)=0.6 v(linp)=0.6

.control
* comparator offset that sets 80 nA in the pull-down
save v(lboostref) v(lvout) v(lfb) v(linp) v(lvbn) @m.xboost.xmpd.msky130_fd_pr__nfet_01v8[id] i(vprobe)
dc voffset 0 0.05 0.0005
let pull = @m.xboost.xmpd.msky130_fd_pr__nfet_01v8[id]
meas dc held_reference find v(lboostref) when pull=80n cross=1
let held_offset = held_reference - 0.6
print held_offset
alter voffset dc = $&held_offset
op
let pull_na = @m.xboost.xmpd.msky130_fd_pr__nfet_01v8[id] * 1e9
let vout_v = v(lvout)
let vbn_v = v(lvbn)
print pull_na vout_v vbn_v
if vbn_v < 0.3 | vbn_v > 0.65 | abs(vout_v - 1.2) > 0.045 | pull_na < 40
  echo "not regulating, or the comparator is not in its band: no loop data"
  quit 1
end

alter @vprobe[acmag] = 1
ac dec 40 0.01 1g
let v_forward = v(linp)
let v_return = v(lfb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.01 1g
let i_forward = -i(vprobe)
let i_return = 1 - i_forward
let vf_re = real(ac1.v_forward)
let vf_im = imag(ac1.v_forward)
let vr_re = real(ac1.v_return)
let vr_im = imag(ac1.v_return)
let if_re = real(i_forward)
let if_im = imag(i_forward)
let ir_re = real(i_return)
let ir_im = imag(i_return)
set wr_singlescale
set wr_vecnames
wrdata boost_loop.txt vf_re vf_im vr_re vr_im if_re if_im ir_re ir_im
.endc

.param iload=10u
.end
