blk_modedec: mode decoder levels over every m2 m1 m0 pd
Vdd vdd 0 {vdd}
Vm2 m2 0 0
Vm1 m1 0 0
Vm0 m0 0 0
Vpd pd 0 0
* one decoder, states stepped
X1 m2 m1 m0 pd s1 s1b s2 s2b s3 s3b sz1 sz1b ap apb pdo pdob vdd 0 modedec

.control
set num_threads=1
op
let vdv = v(vdd)
set vd = "$&vdv"
set k = 0
set bad = 0

foreach m 0000 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111
  let b2 = floor($k / 8) * $vd
  let b1 = (floor($k / 4) - 2 * floor($k / 8)) * $vd
  let b0 = (floor($k / 2) - 2 * floor($k / 4)) * $vd
  let bp = ($k - 2 * floor($k / 2)) * $vd
  alter vm2 dc = $&b2
  alter vm1 dc = $&b1
  alter vm0 dc = $&b0
  alter vpd dc = $&bp
  op
* expected levels per code
  compose e_s1 values 0 0 1 0 0 0 0 0 1 0 1 0 1 0 1 0
  compose e_s2 values 1 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0
  compose e_s3 values 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0
  compose e_sz1 values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
  compose e_ap values 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0
  compose e_pdo values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
  let nbad = $bad
  foreach s s1 s2 s3 sz1 ap pdo
    let lv = v({$s})
    let lvb = v({$s}b)
    let ex = e_{$s}[$k] * $vd
    let exb = (1 - e_{$s}[$k]) * $vd
    if abs(lv - ex) gt 0.05 * $vd
      let nbad = nbad + 1
    end
    if abs(lvb - exb) gt 0.05 * $vd
      let nbad = nbad + 1
    end
    echo "{$s}_m{$m} = $&lv"
    echo "{$s}b_m{$m} = $&lvb"
  end
  set bad = "$&nbad"
  let kn = $k + 1
  set k = "$&kn"
end
let truth_ok = ($bad = 0)
echo "codes_stepped = $k"
echo "truth_ok = $&truth_ok"
.endc
.end
