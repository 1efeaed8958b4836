blk_modedec: mode decoder levels over every m2 m1 m0 pd
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

* instances named by m2 m1 m0 pd
X0000 0  0  0  0  s1_0000 s1b_0000 s2_0000 s2b_0000 s3_0000 s3b_0000 sz1_0000 sz1b_0000 ap_0000 apb_0000 pdo_0000 pdob_0000 vdd 0 modedec
X0001 0  0  0  hi s1_0001 s1b_0001 s2_0001 s2b_0001 s3_0001 s3b_0001 sz1_0001 sz1b_0001 ap_0001 apb_0001 pdo_0001 pdob_0001 vdd 0 modedec
X0010 0  0  hi 0  s1_0010 s1b_0010 s2_0010 s2b_0010 s3_0010 s3b_0010 sz1_0010 sz1b_0010 ap_0010 apb_0010 pdo_0010 pdob_0010 vdd 0 modedec
X0011 0  0  hi hi s1_0011 s1b_0011 s2_0011 s2b_0011 s3_0011 s3b_0011 sz1_0011 sz1b_0011 ap_0011 apb_0011 pdo_0011 pdob_0011 vdd 0 modedec
X0100 0  hi 0  0  s1_0100 s1b_0100 s2_0100 s2b_0100 s3_0100 s3b_0100 sz1_0100 sz1b_0100 ap_0100 apb_0100 pdo_0100 pdob_0100 vdd 0 modedec
X0101 0  hi 0  hi s1_0101 s1b_0101 s2_0101 s2b_0101 s3_0101 s3b_0101 sz1_0101 sz1b_0101 ap_0101 apb_0101 pdo_0101 pdob_0101 vdd 0 modedec
X0110 0  hi hi 0  s1_0110 s1b_0110 s2_0110 s2b_0110 s3_0110 s3b_0110 sz1_0110 sz1b_0110 ap_0110 apb_0110 pdo_0110 pdob_0110 vdd 0 modedec
X0111 0  hi hi hi s1_0111 s1b_0111 s2_0111 s2b_0111 s3_0111 s3b_0111 sz1_0111 sz1b_0111 ap_0111 apb_0111 pdo_0111 pdob_0111 vdd 0 modedec
X1000 hi 0  0  0  s1_1000 s1b_1000 s2_1000 s2b_1000 s3_1000 s3b_1000 sz1_1000 sz1b_1000 ap_1000 apb_1000 pdo_1000 pdob_1000 vdd 0 modedec
X1001 hi 0  0  hi s1_1001 s1b_1001 s2_1001 s2b_1001 s3_1001 s3b_1001 sz1_1001 sz1b_1001 ap_1001 apb_1001 pdo_1001 pdob_1001 vdd 0 modedec
X1010 hi 0  hi 0  s1_1010 s1b_1010 s2_1010 s2b_1010 s3_1010 s3b_1010 sz1_1010 sz1b_1010 ap_1010 apb_1010 pdo_1010 pdob_1010 vdd 0 modedec
X1011 hi 0  hi hi s1_1011 s1b_1011 s2_1011 s2b_1011 s3_1011 s3b_1011 sz1_1011 sz1b_1011 ap_1011 apb_1011 pdo_1011 pdob_1011 vdd 0 modedec
X1100 hi hi 0  0  s1_1100 s1b_1100 s2_1100 s2b_1100 s3_1100 s3b_1100 sz1_1100 sz1b_1100 ap_1100 apb_1100 pdo_1100 pdob_1100 vdd 0 modedec
X1101 hi hi 0  hi s1_1101 s1b_1101 s2_1101 s2b_1101 s3_1101 s3b_1101 sz1_1101 sz1b_1101 ap_1101 apb_1101 pdo_1101 pdob_1101 vdd 0 modedec
X1110 hi hi hi 0  s1_1110 s1b_1110 s2_1110 s2b_1110 s3_1110 s3b_1110 sz1_1110 sz1b_1110 ap_1110 apb_1110 pdo_1110 pdob_1110 vdd 0 modedec
X1111 hi hi hi hi s1_1111 s1b_1111 s2_1111 s2b_1111 s3_1111 s3b_1111 sz1_1111 sz1b_1111 ap_1111 apb_1111 pdo_1111 pdob_1111 vdd 0 modedec

.control
set num_threads=1
op
let vd = v(hi)
let bad = 0

* expected levels per code
compose e_s1 values 0 0 1 0 0 0 0 0 1 0 1 0 1 0 1 0
compose e_s2 values 1 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0
compose e_s3 values 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0
compose e_sz1 values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose e_ap values 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0
compose e_pdo values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1

let k = 0
foreach m 0000 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111
  foreach s s1 s2 s3 sz1 ap pdo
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
