blk_modedec: mode decoder levels in the four modes (00 low-pass, 01 band-pass, 10 high-pass, 11 notch)
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
X00 0  0  s1_00 s1b_00 s2_00 s2b_00 s3_00 s3b_00 sz1_00 sz1b_00 vdd 0 modedec
X01 0  hi s1_01 s1b_01 s2_01 s2b_01 s3_01 s3b_01 sz1_01 sz1b_01 vdd 0 modedec
X10 hi 0  s1_10 s1b_10 s2_10 s2b_10 s3_10 s3b_10 sz1_10 sz1b_10 vdd 0 modedec
X11 hi hi s1_11 s1b_11 s2_11 s2b_11 s3_11 s3b_11 sz1_11 sz1b_11 vdd 0 modedec
.control
set num_threads=1
op
let vd = v(hi)
let bad = 0
* expected levels, in the order m00 m01 m10 m11
compose e_s1  values 0 1 0 0
compose e_s2  values 1 0 0 1
compose e_s3  values 0 0 1 0
compose e_sz1 values 1 0 0 0
let k = 0
foreach m 00 01 10 11
  foreach s s1 s2 s3 sz1
    let lv = v({$s}_{$m})
    let lvb = v({$s}b_{$m})
    let ex = e_{$s}[k] * vd
    let exb = (1 - e_{$s}[k]) * vd
    if abs(lv - ex) gt 0.05 * vd
      let bad = bad + 1
    end
    if abs(lvb - exb) gt 0.05 * vd
      let bad = bad + 1
    end
    echo "{$s}_m{$m} = $&lv"
    echo "{$s}b_m{$m} = $&lvb"
  end
  let k = k + 1
end
let truth_ok = (bad = 0)
echo "truth_ok = $&truth_ok"
.endc
.end
