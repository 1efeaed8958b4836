* route length at 0.1 fF/um, 5 fF at least
* the core's own wiring comes with its extraction.

* floorplan in um from the core's lower left
*   mccta core    0..200 x 0..200    ccii in x 0..100 (Y in the middle, X and the Z copies along its
*                                     lower edge), gm1 array x 100..200 y 0..130, gm2 x 100..200 y 130..200
*   C1            215..272 x 140..197 beside gm1/gm2's outputs (y)
*   C2            215..272 x 20..77   beside gm1's inputs (z1)
*   R1, R2        x 20..23 and 60..63, y -30..-14 (2.85 x 16.3): heads up to z2 and x, feet to inroute
*   inroute       0..200 x -110..-40  under R1, R2; v1 runs up the right side to C2's bottom plate
*   vcmbuf        -130..-10 x -110..-40
*   biasdac       -130..-10 x 0..200  left of the ccii
*   modedec       -130..-60 x -180..-120
*   outsel, outbuf 290..340 x 60..140 right of C1, C2; pads beyond them

* y to C1, 40 um
Cw_y      y      vss  5f
* x to R2, 20 um
Cw_x      x      vss  5f
* z1 to outsel, 60 um
Cw_z1     z1     vss  6f
* z2 to outsel, 120 um
Cw_z2     z2     vss  12f
* iz3 to pad, 150 um
Cw_iz3    iz3    vss  15f
* ref1 to gm1, 300 um
Cw_ref1   ref1   vss  30f
* vcm to inroute and gm2, 450 um
Cw_vcm    vcm    vss  45f
* gm1 tails, 200 um each
Cw_is1a   is1a   vss  20f
Cw_is1g4  is1g4  vss  20f
Cw_is1g3  is1g3  vss  20f
Cw_is1g2  is1g2  vss  20f
Cw_is1g1  is1g1  vss  20f
Cw_is1g0  is1g0  vss  20f
* is2 to gm2, 250 um
Cw_is2    is2    vss  25f
* nb to four blocks, 480 um
Cw_nb     nb     vss  48f
* pb to ccii, 50 um
Cw_pb     pb     vss  5f
* v1 to C2, 120 um
Cw_v1     v1     vss  12f
* v2 and v3, 30 um each
Cw_v2     v2     vss  5f
Cw_v3     v3     vss  5f
* in to inroute, 250 um
Cw_in     in     vss  25f
* mode lines 150 um, sz1 500 um
Cw_s1     s1     vss  15f
Cw_s1b    s1b    vss  15f
Cw_s2     s2     vss  15f
Cw_s2b    s2b    vss  15f
Cw_s3     s3     vss  15f
Cw_s3b    s3b    vss  15f
Cw_sz1    sz1    vss  50f
Cw_sz1b   sz1b   vss  50f
* all-pass law to biasdac, 150 um
Cw_ap     ap     vss  15f
Cw_apb    apb    vss  15f
* standby lines, 500 um
Cw_pdo    pdo    vss  50f
Cw_pdob   pdob   vss  50f
* ybuf 20 um, out 100 um
Cw_ybuf   ybuf   vss  5f
Cw_out    out    vss  10f
* vref and iref, 100 um each
Cw_vref   vref   vss  10f
Cw_iref   iref   vss  10f
* mode and code pins, 50 um
Cw_m1     m1     vss  5f
Cw_m0     m0     vss  5f
Cw_m2     m2     vss  5f
Cw_pd     pd     vss  5f
Cw_is1b4  is1b4  vss  5f
Cw_is1b3  is1b3  vss  5f
Cw_is1b2  is1b2  vss  5f
Cw_is1b1  is1b1  vss  5f
Cw_is1b0  is1b0  vss  5f
Cw_is2b3  is2b3  vss  5f
Cw_is2b2  is2b2  vss  5f
Cw_is2b1  is2b1  vss  5f
Cw_is2b0  is2b0  vss  5f
