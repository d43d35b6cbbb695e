LO buffer driving the switching quad in both ranges

.option method=gear reltol=1e-4

vcc vcc 0 {vdd}

* linear range
vlo_lin src_lin lon_lin dc 0 sin(0 0.894 13g)
rsrc_lin src_lin lop_lin 100

* bias cell stand-in
vlob_lin lobs_lin 0 {vdd-0.05}
rlob_lin lobs_lin lob_lin 200
bbn_lin vcc vbn_lin i=50u*(temper+273.15)/300.15
xmref_lin vbn_lin vbn_lin 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

vsup_lin vcc vcc_lin 0
vifb_lin ifb_lin 0 {vdd-1.5}
xlo_lin vcc_lin lop_lin lon_lin lob_lin ifb_lin vbn_lin qbp_lin qbn_lin 0 lo_buffer
xq_lin cp_lin cn_lin qbp_lin qbn_lin outp_lin outn_lin 0 quad

* triplet stand-in, PTAT tails and 280 fF on each collector
bcp_lin cp_lin 0 i=11.45m*(temper+273.15)/300.15
bcn_lin cn_lin 0 i=11.45m*(temper+273.15)/300.15
ccp_lin cp_lin 0 280f
ccn_lin cn_lin 0 280f

* output loads
rlp_lin vcc outp_lin 78
rln_lin vcc outn_lin 78
rout_lin outp_lin outn_lin 100
cop_lin outp_lin 0 50f
con_lin outn_lin 0 50f

* low-power range
vlo_low src_low lon_low dc 0 sin(0 0.894 13g)
rsrc_low src_low lop_low 100

* bias cell stand-in
vlob_low lobs_low 0 {vdd-0.05}
rlob_low lobs_low lob_low 200
bbn_low vcc vbn_low i=50u*(temper+273.15)/300.15
xmref_low vbn_low vbn_low 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

vsup_low vcc vcc_low 0
vifb_low ifb_low 0 {vdd-1.5}
xlo_low vcc_low lop_low lon_low lob_low ifb_low 0 qbp_low qbn_low 0 lo_buffer
xq_low cp_low cn_low qbp_low qbn_low outp_low outn_low 0 quad

* triplet stand-in, PTAT tails and 280 fF on each collector
bcp_low cp_low 0 i=4.05m*(temper+273.15)/300.15
bcn_low cn_low 0 i=4.05m*(temper+273.15)/300.15
ccp_low cp_low 0 280f
ccn_low cn_low 0 280f

* output loads
rlp_low vcc outp_low 78
rln_low vcc outn_low 78
rout_low outp_low outn_low 100
cop_low outp_low 0 50f
con_low outn_low 0 50f

.control
set num_threads=1
save all @q.xq_lin.xq1_1.qnpn13g2[ic] @q.xq_lin.xq2_1.qnpn13g2[ic]
save @q.xq_low.xq1_1.qnpn13g2[ic] @q.xq_low.xq2_1.qnpn13g2[ic]
set ranges = ( lin low )
set phases = ( zero pos neg tran )
set lodc = ( 0 0.894 -0.894 0 )
set groups = ( follower limiter quad )
set settle = 7n
set finish = 8n

* The quad base bias settles with the shifter time constant of about 3 ns, so the
* LO run is measured from 7 ns to 8 ns, exactly 13 LO periods.
let k = 1
while k <= 4
  set phase = $phases[$&k]
  alter vlo_lin dc = $lodc[$&k]
  alter vlo_low dc = $lodc[$&k]
  if k < 4
    op
  else
    tran 0.5p $finish
  end

  * VCE extremes of every group, kept in the first plot across the phases
  if k = 1
    set keep = $curplot
    let extremes = vector(12)
  end

  let ri = 0
  foreach r $ranges
    if k = 1
      foreach node qbp qbn
        let x = v({$node}_{$r})
        echo "dc_{$node}_{$r}_v = $&x"
      end
      foreach node colp coln fep fen
        let x = v(xlo_{$r}.{$node})
        echo "dc_{$node}_{$r}_v = $&x"
      end
    end

    if k = 2 | k = 3
      let x = v(qbp_{$r}) - v(qbn_{$r})
      echo "static_qbdiff_{$r}_{$phase}_v = $&x"
      let i1 = @q.xq_{$r}.xq1_1.qnpn13g2[ic]
      let i2 = @q.xq_{$r}.xq2_1.qnpn13g2[ic]
      let x = i1/(i1 + i2)
      echo "static_share_qbp_{$r}_{$phase} = $&x"
    end

    if k = 4
      let vd = v(qbp_{$r}) - v(qbn_{$r})
      meas tran hi max vd from=$settle to=$finish
      meas tran lo min vd from=$settle to=$finish
      let x = 0.5*(hi - lo - abs(hi + lo))
      echo "lo_peak_{$r}_v = $&x"
      let vc = vd*cos(2*pi*13e9*time)
      let vs = vd*sin(2*pi*13e9*time)
      meas tran ac integ vc from=$settle to=$finish
      meas tran as integ vs from=$settle to=$finish
      let x = 2e9*sqrt(ac^2 + as^2)
      echo "lo_fundamental_{$r}_v = $&x"

      * share of the time that one side of the quad carries over 90 % of its tail
      let i1 = @q.xq_{$r}.xq1_1.qnpn13g2[ic]
      let i2 = @q.xq_{$r}.xq2_1.qnpn13g2[ic]
      let share = i1/(i1 + i2)
      let steered = (share gt 0.9) + (share lt 0.1)
      meas tran steer integ steered from=$settle to=$finish
      let x = steer*1e9
      echo "steered_fraction_{$r} = $&x"

      meas tran isup avg i(vsup_{$r}) from=$settle to=$finish
      let x = isup*1e3
      echo "idd_{$r}_ma = $&x"
    end

    * followers, limiter pair, then the four quad devices
    let p = v(vcc) - v(xlo_{$r}.fep)
    let n = v(vcc) - v(xlo_{$r}.fen)
    let phase_min = vector(3)
    let phase_max = vector(3)
    let phase_min[0] = 0.5*(vecmin(p) + vecmin(n) - abs(vecmin(p) - vecmin(n)))
    let phase_max[0] = 0.5*(vecmax(p) + vecmax(n) + abs(vecmax(p) - vecmax(n)))
    let p = v(xlo_{$r}.coln) - v(xlo_{$r}.tail)
    let n = v(xlo_{$r}.colp) - v(xlo_{$r}.tail)
    let phase_min[1] = 0.5*(vecmin(p) + vecmin(n) - abs(vecmin(p) - vecmin(n)))
    let phase_max[1] = 0.5*(vecmax(p) + vecmax(n) + abs(vecmax(p) - vecmax(n)))
    let p = v(outp_{$r}) - v(cp_{$r})
    let n = v(outn_{$r}) - v(cp_{$r})
    let phase_min[2] = 0.5*(vecmin(p) + vecmin(n) - abs(vecmin(p) - vecmin(n)))
    let phase_max[2] = 0.5*(vecmax(p) + vecmax(n) + abs(vecmax(p) - vecmax(n)))
    let p = v(outn_{$r}) - v(cn_{$r})
    let n = v(outp_{$r}) - v(cn_{$r})
    let m = 0.5*(vecmin(p) + vecmin(n) - abs(vecmin(p) - vecmin(n)))
    let phase_min[2] = 0.5*(phase_min[2] + m - abs(phase_min[2] - m))
    let m = 0.5*(vecmax(p) + vecmax(n) + abs(vecmax(p) - vecmax(n)))
    let phase_max[2] = 0.5*(phase_max[2] + m + abs(phase_max[2] - m))

    let g = 0
    while g < 3
      let slot = 6*ri + 2*g
      let low = phase_min[g]
      let high = phase_max[g]
      if k > 1
        let old = {$keep}.extremes[slot]
        let low = 0.5*(low + old - abs(low - old))
        let old = {$keep}.extremes[slot + 1]
        let high = 0.5*(high + old + abs(high - old))
      end
      let {$keep}.extremes[slot] = low
      let {$keep}.extremes[slot + 1] = high
      let g = g + 1
    end
    let ri = ri + 1
  end
  let k = k + 1
end

* VCE over the DC points, the static LO and the LO run
let ri = 0
let low = 10
let high = -10
foreach r $ranges
  let g = 0
  foreach group $groups
    let slot = 6*ri + 2*g
    let x = {$keep}.extremes[slot]
    echo "vce_min_{$group}_{$r}_v = $&x"
    let low = 0.5*(low + x - abs(low - x))
    let x = {$keep}.extremes[slot + 1]
    echo "vce_max_{$group}_{$r}_v = $&x"
    let high = 0.5*(high + x + abs(high - x))
    let g = g + 1
  end
  let ri = ri + 1
end
echo "vce_min_v = $&low"
echo "vce_max_v = $&high"
.endc
.end
