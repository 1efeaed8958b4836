Vc14 is1b4 0 {vdd*(floor(c1/16) - 2*floor(c1/32))}
Vc13 is1b3 0 {vdd*(floor(c1/8) - 2*floor(c1/16))}
Vc12 is1b2 0 {vdd*(floor(c1/4) - 2*floor(c1/8))}
Vc11 is1b1 0 {vdd*(floor(c1/2) - 2*floor(c1/4))}
Vc10 is1b0 0 {vdd*(c1 - 2*floor(c1/2))}
Vc23 is2b3 0 {vdd*(floor(c2/8) - 2*floor(c2/16))}
Vc22 is2b2 0 {vdd*(floor(c2/4) - 2*floor(c2/8))}
Vc21 is2b1 0 {vdd*(floor(c2/2) - 2*floor(c2/4))}
Vc20 is2b0 0 {vdd*(c2 - 2*floor(c2/2))}
