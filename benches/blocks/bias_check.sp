bias_check
* ======================================================================
* bias_check.sp  Static and mode-step check of the bias and ctrl cells
* ======================================================================
* Run with benches/blocks/run bias_check CORNER [mode=0], which writes corner.spice.

.param vdd=3.3 vddd=1.2 mode=1
.include corner.spice
.include cells/bias.spice
.include cells/ctrl.spice
.csparam mode={mode}
.csparam vdd={vdd}

* Gear integration because trapezoidal integration rings point to point
* on the mirror nodes and corrupts the averaged currents.
.option method=gear

* ----------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------
vvdd  vdd   0    {vdd}
vvddd vddd  0    {vddd}
vsupi supi  0    {vdd}
iiref supi  iref 10u

* MODE starts in the other mode and steps to {mode} at 5 us.
vmode modesrc 0 pulse({(1-mode)*vddd} {mode*vddd} 5u 1n 1n 1 2)
rmode modesrc mode 100

x1 vdd 0 iref pgfix pvtop nrail mode_nf mode_ns vbn vbnc vbp vbnf vbns vref1 bias
x2 vdd 0 vddd mode pgfix pvtop vbnf nrail mode_nf mode_ns ctrl

* ----------------------------------------------------------------------
* Consumer replicas
* ----------------------------------------------------------------------
* The replicas have their own supplies so that idd is the cell alone.
vdrn  drn   0    1.5
vdrp  drp   0    {vdd-1.5}
vvddc vddc  0    {vdd}
xcn   cns   vbn   0    0    sg13_hv_nmos w=8u l=1u  ng=1
xcnc  drnc  vbnc  cns  0    sg13_hv_nmos w=8u l=1u  ng=1
vsn   drn   drnc  0
xcp   drp   vbp   vddc vddc sg13_hv_pmos w=8u l=1u  ng=1
xcf   drnf  vbnf  0    0    sg13_hv_nmos w=4u l=10u ng=1
vsf   drn   drnf  0
xcr   vddc  vref1 vddc vddc sg13_hv_pmos w=6u l=0.5u ng=2

.control
set num_threads=1
echo "resolved mode=$&mode vdd=$&vdd"
save all @n.x1.xnbn.nsg13_hv_nmos[ids] @n.x1.xpbp.nsg13_hv_pmos[ids]
save @n.x1.xnbnf.nsg13_hv_nmos[ids] @n.x1.xprep.nsg13_hv_pmos[ids]
tran 0.25n 20u 0 0.5n

* ----------------------------------------------------------------------
* Settled figures, 15 to 20 us
* ----------------------------------------------------------------------
let in  = i(vsn)
let ip  = i(vdrp)
let inf = i(vsf)
let idd = -i(vvdd)
let imn = @n.x1.xnbn.nsg13_hv_nmos[ids]
let imp = abs(@n.x1.xpbp.nsg13_hv_pmos[ids])
let imf = @n.x1.xnbnf.nsg13_hv_nmos[ids]
let imr = abs(@n.x1.xprep.nsg13_hv_pmos[ids])
let vswp = v(x1.bpcas) - v(x1.bpseg0)
let vsdp = v(vdd) - v(x1.bnseg)
meas tran ivbn   avg in            from=15u to=20u
meas tran ivbp   avg ip            from=15u to=20u
meas tran ivbnf  avg inf           from=15u to=20u
meas tran vref1  avg v(vref1)      from=15u to=20u
meas tran iddav  avg idd           from=15u to=20u
meas tran modeh  avg v(mode_nf)    from=15u to=20u
meas tran lsnav  avg v(x2.lsn)     from=15u to=20u
meas tran nrail  avg v(nrail)      from=15u to=20u
meas tran vbnav  avg v(vbn)        from=15u to=20u
meas tran vbpav  avg v(vbp)        from=15u to=20u
meas tran vbnfav avg v(vbnf)       from=15u to=20u
meas tran irefav avg v(iref)       from=15u to=20u
meas tran imvbn  avg imn           from=15u to=20u
meas tran imvbp  avg imp           from=15u to=20u
meas tran imvbnf avg imf           from=15u to=20u
meas tran imvref avg imr           from=15u to=20u
meas tran vswbp  avg vswp          from=15u to=20u
meas tran vsdseg avg vsdp          from=15u to=20u
meas tran i0vbn  avg in            from=4u  to=5u
meas tran i0vbp  avg ip            from=4u  to=5u
meas tran pkvbn  max in            from=5u  to=7u
meas tran pkvbp  max ip            from=5u  to=7u

* VBNF must not follow the MODE step.
let devf = abs(inf - ivbnf)
meas tran dvbnf  max devf          from=5u  to=7u

* ----------------------------------------------------------------------
* Settling after the MODE step
* ----------------------------------------------------------------------
* Skew is taken at the half-way crossing of the two replica currents.
let thn  = 5u
let thp  = 5u
let midn = (i0vbn + ivbn)/2
let midp = (i0vbp + ivbp)/2
meas tran thn when in=midn cross=1 from=5u
meas tran thp when ip=midp cross=1 from=5u

* Time from the step until the replica current stays within 1 %.
let errn  = abs(in - ivbn) / ivbn
let errp  = abs(ip - ivbp) / ivbp
let tsetn = 5u
let tsetp = 5u
meas tran tsetn when errn=0.01 cross=last from=5u
meas tran tsetp when errp=0.01 cross=last from=5u
let tsetn = tsetn - 5u
let tsetp = tsetp - 5u

* ----------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------
let i_vbn_ua      = ivbn*1e6
let i_vbp_ua      = ivbp*1e6
let i_vbnf_ua     = ivbnf*1e6
let idd_ua        = iddav*1e6
let im_vbn_ua     = imvbn*1e6
let im_vbp_ua     = imvbp*1e6
let im_vbnf_ua    = imvbnf*1e6
let peak_vbn_ua   = pkvbn*1e6
let peak_vbp_ua   = pkvbp*1e6
let settle_vbn_ns = tsetn*1e9
let settle_vbp_ns = tsetp*1e9
let i_vref1_ua    = imvref*1e6
let vsw_vbp_mv    = abs(vswbp)*1e3
let vsd_pseg_v    = vsdseg
let skew_ns       = (thn - thp)*1e9
let vbnf_step_pct = 100*dvbnf/ivbnf
echo "i_vbn_ua = $&i_vbn_ua"
echo "i_vbp_ua = $&i_vbp_ua"
echo "i_vbnf_ua = $&i_vbnf_ua"
echo "vref1_v = $&vref1"
echo "idd_ua = $&idd_ua"
echo "mode_nf_v = $&modeh"
echo "nrail_v = $&nrail"
echo "lsn_v = $&lsnav"
echo "vbn_v = $&vbnav"
echo "vbp_v = $&vbpav"
echo "vbnf_v = $&vbnfav"
echo "iref_v = $&irefav"
echo "im_vbn_ua = $&im_vbn_ua"
echo "im_vbp_ua = $&im_vbp_ua"
echo "im_vbnf_ua = $&im_vbnf_ua"
echo "peak_vbn_ua = $&peak_vbn_ua"
echo "peak_vbp_ua = $&peak_vbp_ua"
echo "settle_vbn_ns = $&settle_vbn_ns"
echo "settle_vbp_ns = $&settle_vbp_ns"
echo "i_vref1_ua = $&i_vref1_ua"
echo "vsw_vbp_mv = $&vsw_vbp_mv"
echo "vsd_pseg_v = $&vsd_pseg_v"
echo "skew_ns = $&skew_ns"
echo "vbnf_step_pct = $&vbnf_step_pct"

.endc
.end
