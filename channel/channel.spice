* ==============================================================================
* channel.spice       3 mm interposer ladder, written by python3 channel/ladder.py
* ==============================================================================

* ---- 30 sections of 100 um ----
* Skin branch 1 sits in odd sections and dielectric branch 1 at odd nodes,
* branch 2 in the others. End nodes carry half a shunt.
*
*               branch 1      branch 2
* r_dc          1.0889        1.0889        ohm
* l_ext         29.625p       34.183p       H
* r_skin        651.86m       1.8274        ohm
* l_skin        10.375p       5.8167p       H
* c_victim      13.735f       13.753f       F
* c_neighbour   15.535f       15.553f       F
* r_dielectric  239.39k       24.59k        ohm
* c_dielectric  0.66483f      0.64723f      F
* c_couple      1.8fF to each neighbour
* c_bump        120fF at each port
* r_scale       1.26615 of bulk copper
*
* ---- figures at 50 ohm ports ----
* r_total       32.67 ohm at DC
* c_line        540fF, 54fF of it to each neighbour
* s21_1g        -2.500 dB
* s21_2g        -2.607 dB
* next_1g       -41.4 dB
* fext_1g       -41.7 dB
* rise_20_80    12.0 ps for an ideal step, 38.3 ps behind a 60 ps edge

* ngspice reads gnd as node 0 unless no_auto_gnd is set, so tie this port to 0.
.subckt channel v_near v_far a_near a_far b_near b_far gnd

* ---- victim ----
Rv1          v_near   v1r      1.0889
Lv1          v1r      v1l      29.625p
Rv1s         v1l      v1       651.86m
Lv1s         v1l      v1       10.375p
Rv2          v1       v2r      1.0889
Lv2          v2r      v2l      34.183p
Rv2s         v2l      v2       1.8274
Lv2s         v2l      v2       5.8167p
Rv3          v2       v3r      1.0889
Lv3          v3r      v3l      29.625p
Rv3s         v3l      v3       651.86m
Lv3s         v3l      v3       10.375p
Rv4          v3       v4r      1.0889
Lv4          v4r      v4l      34.183p
Rv4s         v4l      v4       1.8274
Lv4s         v4l      v4       5.8167p
Rv5          v4       v5r      1.0889
Lv5          v5r      v5l      29.625p
Rv5s         v5l      v5       651.86m
Lv5s         v5l      v5       10.375p
Rv6          v5       v6r      1.0889
Lv6          v6r      v6l      34.183p
Rv6s         v6l      v6       1.8274
Lv6s         v6l      v6       5.8167p
Rv7          v6       v7r      1.0889
Lv7          v7r      v7l      29.625p
Rv7s         v7l      v7       651.86m
Lv7s         v7l      v7       10.375p
Rv8          v7       v8r      1.0889
Lv8          v8r      v8l      34.183p
Rv8s         v8l      v8       1.8274
Lv8s         v8l      v8       5.8167p
Rv9          v8       v9r      1.0889
Lv9          v9r      v9l      29.625p
Rv9s         v9l      v9       651.86m
Lv9s         v9l      v9       10.375p
Rv10         v9       v10r     1.0889
Lv10         v10r     v10l     34.183p
Rv10s        v10l     v10      1.8274
Lv10s        v10l     v10      5.8167p
Rv11         v10      v11r     1.0889
Lv11         v11r     v11l     29.625p
Rv11s        v11l     v11      651.86m
Lv11s        v11l     v11      10.375p
Rv12         v11      v12r     1.0889
Lv12         v12r     v12l     34.183p
Rv12s        v12l     v12      1.8274
Lv12s        v12l     v12      5.8167p
Rv13         v12      v13r     1.0889
Lv13         v13r     v13l     29.625p
Rv13s        v13l     v13      651.86m
Lv13s        v13l     v13      10.375p
Rv14         v13      v14r     1.0889
Lv14         v14r     v14l     34.183p
Rv14s        v14l     v14      1.8274
Lv14s        v14l     v14      5.8167p
Rv15         v14      v15r     1.0889
Lv15         v15r     v15l     29.625p
Rv15s        v15l     v15      651.86m
Lv15s        v15l     v15      10.375p
Rv16         v15      v16r     1.0889
Lv16         v16r     v16l     34.183p
Rv16s        v16l     v16      1.8274
Lv16s        v16l     v16      5.8167p
Rv17         v16      v17r     1.0889
Lv17         v17r     v17l     29.625p
Rv17s        v17l     v17      651.86m
Lv17s        v17l     v17      10.375p
Rv18         v17      v18r     1.0889
Lv18         v18r     v18l     34.183p
Rv18s        v18l     v18      1.8274
Lv18s        v18l     v18      5.8167p
Rv19         v18      v19r     1.0889
Lv19         v19r     v19l     29.625p
Rv19s        v19l     v19      651.86m
Lv19s        v19l     v19      10.375p
Rv20         v19      v20r     1.0889
Lv20         v20r     v20l     34.183p
Rv20s        v20l     v20      1.8274
Lv20s        v20l     v20      5.8167p
Rv21         v20      v21r     1.0889
Lv21         v21r     v21l     29.625p
Rv21s        v21l     v21      651.86m
Lv21s        v21l     v21      10.375p
Rv22         v21      v22r     1.0889
Lv22         v22r     v22l     34.183p
Rv22s        v22l     v22      1.8274
Lv22s        v22l     v22      5.8167p
Rv23         v22      v23r     1.0889
Lv23         v23r     v23l     29.625p
Rv23s        v23l     v23      651.86m
Lv23s        v23l     v23      10.375p
Rv24         v23      v24r     1.0889
Lv24         v24r     v24l     34.183p
Rv24s        v24l     v24      1.8274
Lv24s        v24l     v24      5.8167p
Rv25         v24      v25r     1.0889
Lv25         v25r     v25l     29.625p
Rv25s        v25l     v25      651.86m
Lv25s        v25l     v25      10.375p
Rv26         v25      v26r     1.0889
Lv26         v26r     v26l     34.183p
Rv26s        v26l     v26      1.8274
Lv26s        v26l     v26      5.8167p
Rv27         v26      v27r     1.0889
Lv27         v27r     v27l     29.625p
Rv27s        v27l     v27      651.86m
Lv27s        v27l     v27      10.375p
Rv28         v27      v28r     1.0889
Lv28         v28r     v28l     34.183p
Rv28s        v28l     v28      1.8274
Lv28s        v28l     v28      5.8167p
Rv29         v28      v29r     1.0889
Lv29         v29r     v29l     29.625p
Rv29s        v29l     v29      651.86m
Lv29s        v29l     v29      10.375p
Rv30         v29      v30r     1.0889
Lv30         v30r     v30l     34.183p
Rv30s        v30l     v_far    1.8274
Lv30s        v30l     v_far    5.8167p
Cv0          v_near   gnd      6.8764f
Rv0d         v_near   v0d      49.18k
Cv0d         v0d      gnd      0.32362f
Cv1          v1       gnd      13.735f
Rv1d         v1       v1d      239.39k
Cv1d         v1d      gnd      0.66483f
Cv2          v2       gnd      13.753f
Rv2d         v2       v2d      24.59k
Cv2d         v2d      gnd      0.64723f
Cv3          v3       gnd      13.735f
Rv3d         v3       v3d      239.39k
Cv3d         v3d      gnd      0.66483f
Cv4          v4       gnd      13.753f
Rv4d         v4       v4d      24.59k
Cv4d         v4d      gnd      0.64723f
Cv5          v5       gnd      13.735f
Rv5d         v5       v5d      239.39k
Cv5d         v5d      gnd      0.66483f
Cv6          v6       gnd      13.753f
Rv6d         v6       v6d      24.59k
Cv6d         v6d      gnd      0.64723f
Cv7          v7       gnd      13.735f
Rv7d         v7       v7d      239.39k
Cv7d         v7d      gnd      0.66483f
Cv8          v8       gnd      13.753f
Rv8d         v8       v8d      24.59k
Cv8d         v8d      gnd      0.64723f
Cv9          v9       gnd      13.735f
Rv9d         v9       v9d      239.39k
Cv9d         v9d      gnd      0.66483f
Cv10         v10      gnd      13.753f
Rv10d        v10      v10d     24.59k
Cv10d        v10d     gnd      0.64723f
Cv11         v11      gnd      13.735f
Rv11d        v11      v11d     239.39k
Cv11d        v11d     gnd      0.66483f
Cv12         v12      gnd      13.753f
Rv12d        v12      v12d     24.59k
Cv12d        v12d     gnd      0.64723f
Cv13         v13      gnd      13.735f
Rv13d        v13      v13d     239.39k
Cv13d        v13d     gnd      0.66483f
Cv14         v14      gnd      13.753f
Rv14d        v14      v14d     24.59k
Cv14d        v14d     gnd      0.64723f
Cv15         v15      gnd      13.735f
Rv15d        v15      v15d     239.39k
Cv15d        v15d     gnd      0.66483f
Cv16         v16      gnd      13.753f
Rv16d        v16      v16d     24.59k
Cv16d        v16d     gnd      0.64723f
Cv17         v17      gnd      13.735f
Rv17d        v17      v17d     239.39k
Cv17d        v17d     gnd      0.66483f
Cv18         v18      gnd      13.753f
Rv18d        v18      v18d     24.59k
Cv18d        v18d     gnd      0.64723f
Cv19         v19      gnd      13.735f
Rv19d        v19      v19d     239.39k
Cv19d        v19d     gnd      0.66483f
Cv20         v20      gnd      13.753f
Rv20d        v20      v20d     24.59k
Cv20d        v20d     gnd      0.64723f
Cv21         v21      gnd      13.735f
Rv21d        v21      v21d     239.39k
Cv21d        v21d     gnd      0.66483f
Cv22         v22      gnd      13.753f
Rv22d        v22      v22d     24.59k
Cv22d        v22d     gnd      0.64723f
Cv23         v23      gnd      13.735f
Rv23d        v23      v23d     239.39k
Cv23d        v23d     gnd      0.66483f
Cv24         v24      gnd      13.753f
Rv24d        v24      v24d     24.59k
Cv24d        v24d     gnd      0.64723f
Cv25         v25      gnd      13.735f
Rv25d        v25      v25d     239.39k
Cv25d        v25d     gnd      0.66483f
Cv26         v26      gnd      13.753f
Rv26d        v26      v26d     24.59k
Cv26d        v26d     gnd      0.64723f
Cv27         v27      gnd      13.735f
Rv27d        v27      v27d     239.39k
Cv27d        v27d     gnd      0.66483f
Cv28         v28      gnd      13.753f
Rv28d        v28      v28d     24.59k
Cv28d        v28d     gnd      0.64723f
Cv29         v29      gnd      13.735f
Rv29d        v29      v29d     239.39k
Cv29d        v29d     gnd      0.66483f
Cv30         v_far    gnd      6.8764f
Rv30d        v_far    v30d     49.18k
Cv30d        v30d     gnd      0.32362f

* ---- neighbour a ----
Ra1          a_near   a1r      1.0889
La1          a1r      a1l      29.625p
Ra1s         a1l      a1       651.86m
La1s         a1l      a1       10.375p
Ra2          a1       a2r      1.0889
La2          a2r      a2l      34.183p
Ra2s         a2l      a2       1.8274
La2s         a2l      a2       5.8167p
Ra3          a2       a3r      1.0889
La3          a3r      a3l      29.625p
Ra3s         a3l      a3       651.86m
La3s         a3l      a3       10.375p
Ra4          a3       a4r      1.0889
La4          a4r      a4l      34.183p
Ra4s         a4l      a4       1.8274
La4s         a4l      a4       5.8167p
Ra5          a4       a5r      1.0889
La5          a5r      a5l      29.625p
Ra5s         a5l      a5       651.86m
La5s         a5l      a5       10.375p
Ra6          a5       a6r      1.0889
La6          a6r      a6l      34.183p
Ra6s         a6l      a6       1.8274
La6s         a6l      a6       5.8167p
Ra7          a6       a7r      1.0889
La7          a7r      a7l      29.625p
Ra7s         a7l      a7       651.86m
La7s         a7l      a7       10.375p
Ra8          a7       a8r      1.0889
La8          a8r      a8l      34.183p
Ra8s         a8l      a8       1.8274
La8s         a8l      a8       5.8167p
Ra9          a8       a9r      1.0889
La9          a9r      a9l      29.625p
Ra9s         a9l      a9       651.86m
La9s         a9l      a9       10.375p
Ra10         a9       a10r     1.0889
La10         a10r     a10l     34.183p
Ra10s        a10l     a10      1.8274
La10s        a10l     a10      5.8167p
Ra11         a10      a11r     1.0889
La11         a11r     a11l     29.625p
Ra11s        a11l     a11      651.86m
La11s        a11l     a11      10.375p
Ra12         a11      a12r     1.0889
La12         a12r     a12l     34.183p
Ra12s        a12l     a12      1.8274
La12s        a12l     a12      5.8167p
Ra13         a12      a13r     1.0889
La13         a13r     a13l     29.625p
Ra13s        a13l     a13      651.86m
La13s        a13l     a13      10.375p
Ra14         a13      a14r     1.0889
La14         a14r     a14l     34.183p
Ra14s        a14l     a14      1.8274
La14s        a14l     a14      5.8167p
Ra15         a14      a15r     1.0889
La15         a15r     a15l     29.625p
Ra15s        a15l     a15      651.86m
La15s        a15l     a15      10.375p
Ra16         a15      a16r     1.0889
La16         a16r     a16l     34.183p
Ra16s        a16l     a16      1.8274
La16s        a16l     a16      5.8167p
Ra17         a16      a17r     1.0889
La17         a17r     a17l     29.625p
Ra17s        a17l     a17      651.86m
La17s        a17l     a17      10.375p
Ra18         a17      a18r     1.0889
La18         a18r     a18l     34.183p
Ra18s        a18l     a18      1.8274
La18s        a18l     a18      5.8167p
Ra19         a18      a19r     1.0889
La19         a19r     a19l     29.625p
Ra19s        a19l     a19      651.86m
La19s        a19l     a19      10.375p
Ra20         a19      a20r     1.0889
La20         a20r     a20l     34.183p
Ra20s        a20l     a20      1.8274
La20s        a20l     a20      5.8167p
Ra21         a20      a21r     1.0889
La21         a21r     a21l     29.625p
Ra21s        a21l     a21      651.86m
La21s        a21l     a21      10.375p
Ra22         a21      a22r     1.0889
La22         a22r     a22l     34.183p
Ra22s        a22l     a22      1.8274
La22s        a22l     a22      5.8167p
Ra23         a22      a23r     1.0889
La23         a23r     a23l     29.625p
Ra23s        a23l     a23      651.86m
La23s        a23l     a23      10.375p
Ra24         a23      a24r     1.0889
La24         a24r     a24l     34.183p
Ra24s        a24l     a24      1.8274
La24s        a24l     a24      5.8167p
Ra25         a24      a25r     1.0889
La25         a25r     a25l     29.625p
Ra25s        a25l     a25      651.86m
La25s        a25l     a25      10.375p
Ra26         a25      a26r     1.0889
La26         a26r     a26l     34.183p
Ra26s        a26l     a26      1.8274
La26s        a26l     a26      5.8167p
Ra27         a26      a27r     1.0889
La27         a27r     a27l     29.625p
Ra27s        a27l     a27      651.86m
La27s        a27l     a27      10.375p
Ra28         a27      a28r     1.0889
La28         a28r     a28l     34.183p
Ra28s        a28l     a28      1.8274
La28s        a28l     a28      5.8167p
Ra29         a28      a29r     1.0889
La29         a29r     a29l     29.625p
Ra29s        a29l     a29      651.86m
La29s        a29l     a29      10.375p
Ra30         a29      a30r     1.0889
La30         a30r     a30l     34.183p
Ra30s        a30l     a_far    1.8274
La30s        a30l     a_far    5.8167p
Ca0          a_near   gnd      7.7764f
Ra0d         a_near   a0d      49.18k
Ca0d         a0d      gnd      0.32362f
Ca1          a1       gnd      15.535f
Ra1d         a1       a1d      239.39k
Ca1d         a1d      gnd      0.66483f
Ca2          a2       gnd      15.553f
Ra2d         a2       a2d      24.59k
Ca2d         a2d      gnd      0.64723f
Ca3          a3       gnd      15.535f
Ra3d         a3       a3d      239.39k
Ca3d         a3d      gnd      0.66483f
Ca4          a4       gnd      15.553f
Ra4d         a4       a4d      24.59k
Ca4d         a4d      gnd      0.64723f
Ca5          a5       gnd      15.535f
Ra5d         a5       a5d      239.39k
Ca5d         a5d      gnd      0.66483f
Ca6          a6       gnd      15.553f
Ra6d         a6       a6d      24.59k
Ca6d         a6d      gnd      0.64723f
Ca7          a7       gnd      15.535f
Ra7d         a7       a7d      239.39k
Ca7d         a7d      gnd      0.66483f
Ca8          a8       gnd      15.553f
Ra8d         a8       a8d      24.59k
Ca8d         a8d      gnd      0.64723f
Ca9          a9       gnd      15.535f
Ra9d         a9       a9d      239.39k
Ca9d         a9d      gnd      0.66483f
Ca10         a10      gnd      15.553f
Ra10d        a10      a10d     24.59k
Ca10d        a10d     gnd      0.64723f
Ca11         a11      gnd      15.535f
Ra11d        a11      a11d     239.39k
Ca11d        a11d     gnd      0.66483f
Ca12         a12      gnd      15.553f
Ra12d        a12      a12d     24.59k
Ca12d        a12d     gnd      0.64723f
Ca13         a13      gnd      15.535f
Ra13d        a13      a13d     239.39k
Ca13d        a13d     gnd      0.66483f
Ca14         a14      gnd      15.553f
Ra14d        a14      a14d     24.59k
Ca14d        a14d     gnd      0.64723f
Ca15         a15      gnd      15.535f
Ra15d        a15      a15d     239.39k
Ca15d        a15d     gnd      0.66483f
Ca16         a16      gnd      15.553f
Ra16d        a16      a16d     24.59k
Ca16d        a16d     gnd      0.64723f
Ca17         a17      gnd      15.535f
Ra17d        a17      a17d     239.39k
Ca17d        a17d     gnd      0.66483f
Ca18         a18      gnd      15.553f
Ra18d        a18      a18d     24.59k
Ca18d        a18d     gnd      0.64723f
Ca19         a19      gnd      15.535f
Ra19d        a19      a19d     239.39k
Ca19d        a19d     gnd      0.66483f
Ca20         a20      gnd      15.553f
Ra20d        a20      a20d     24.59k
Ca20d        a20d     gnd      0.64723f
Ca21         a21      gnd      15.535f
Ra21d        a21      a21d     239.39k
Ca21d        a21d     gnd      0.66483f
Ca22         a22      gnd      15.553f
Ra22d        a22      a22d     24.59k
Ca22d        a22d     gnd      0.64723f
Ca23         a23      gnd      15.535f
Ra23d        a23      a23d     239.39k
Ca23d        a23d     gnd      0.66483f
Ca24         a24      gnd      15.553f
Ra24d        a24      a24d     24.59k
Ca24d        a24d     gnd      0.64723f
Ca25         a25      gnd      15.535f
Ra25d        a25      a25d     239.39k
Ca25d        a25d     gnd      0.66483f
Ca26         a26      gnd      15.553f
Ra26d        a26      a26d     24.59k
Ca26d        a26d     gnd      0.64723f
Ca27         a27      gnd      15.535f
Ra27d        a27      a27d     239.39k
Ca27d        a27d     gnd      0.66483f
Ca28         a28      gnd      15.553f
Ra28d        a28      a28d     24.59k
Ca28d        a28d     gnd      0.64723f
Ca29         a29      gnd      15.535f
Ra29d        a29      a29d     239.39k
Ca29d        a29d     gnd      0.66483f
Ca30         a_far    gnd      7.7764f
Ra30d        a_far    a30d     49.18k
Ca30d        a30d     gnd      0.32362f

* ---- neighbour b ----
Rb1          b_near   b1r      1.0889
Lb1          b1r      b1l      29.625p
Rb1s         b1l      b1       651.86m
Lb1s         b1l      b1       10.375p
Rb2          b1       b2r      1.0889
Lb2          b2r      b2l      34.183p
Rb2s         b2l      b2       1.8274
Lb2s         b2l      b2       5.8167p
Rb3          b2       b3r      1.0889
Lb3          b3r      b3l      29.625p
Rb3s         b3l      b3       651.86m
Lb3s         b3l      b3       10.375p
Rb4          b3       b4r      1.0889
Lb4          b4r      b4l      34.183p
Rb4s         b4l      b4       1.8274
Lb4s         b4l      b4       5.8167p
Rb5          b4       b5r      1.0889
Lb5          b5r      b5l      29.625p
Rb5s         b5l      b5       651.86m
Lb5s         b5l      b5       10.375p
Rb6          b5       b6r      1.0889
Lb6          b6r      b6l      34.183p
Rb6s         b6l      b6       1.8274
Lb6s         b6l      b6       5.8167p
Rb7          b6       b7r      1.0889
Lb7          b7r      b7l      29.625p
Rb7s         b7l      b7       651.86m
Lb7s         b7l      b7       10.375p
Rb8          b7       b8r      1.0889
Lb8          b8r      b8l      34.183p
Rb8s         b8l      b8       1.8274
Lb8s         b8l      b8       5.8167p
Rb9          b8       b9r      1.0889
Lb9          b9r      b9l      29.625p
Rb9s         b9l      b9       651.86m
Lb9s         b9l      b9       10.375p
Rb10         b9       b10r     1.0889
Lb10         b10r     b10l     34.183p
Rb10s        b10l     b10      1.8274
Lb10s        b10l     b10      5.8167p
Rb11         b10      b11r     1.0889
Lb11         b11r     b11l     29.625p
Rb11s        b11l     b11      651.86m
Lb11s        b11l     b11      10.375p
Rb12         b11      b12r     1.0889
Lb12         b12r     b12l     34.183p
Rb12s        b12l     b12      1.8274
Lb12s        b12l     b12      5.8167p
Rb13         b12      b13r     1.0889
Lb13         b13r     b13l     29.625p
Rb13s        b13l     b13      651.86m
Lb13s        b13l     b13      10.375p
Rb14         b13      b14r     1.0889
Lb14         b14r     b14l     34.183p
Rb14s        b14l     b14      1.8274
Lb14s        b14l     b14      5.8167p
Rb15         b14      b15r     1.0889
Lb15         b15r     b15l     29.625p
Rb15s        b15l     b15      651.86m
Lb15s        b15l     b15      10.375p
Rb16         b15      b16r     1.0889
Lb16         b16r     b16l     34.183p
Rb16s        b16l     b16      1.8274
Lb16s        b16l     b16      5.8167p
Rb17         b16      b17r     1.0889
Lb17         b17r     b17l     29.625p
Rb17s        b17l     b17      651.86m
Lb17s        b17l     b17      10.375p
Rb18         b17      b18r     1.0889
Lb18         b18r     b18l     34.183p
Rb18s        b18l     b18      1.8274
Lb18s        b18l     b18      5.8167p
Rb19         b18      b19r     1.0889
Lb19         b19r     b19l     29.625p
Rb19s        b19l     b19      651.86m
Lb19s        b19l     b19      10.375p
Rb20         b19      b20r     1.0889
Lb20         b20r     b20l     34.183p
Rb20s        b20l     b20      1.8274
Lb20s        b20l     b20      5.8167p
Rb21         b20      b21r     1.0889
Lb21         b21r     b21l     29.625p
Rb21s        b21l     b21      651.86m
Lb21s        b21l     b21      10.375p
Rb22         b21      b22r     1.0889
Lb22         b22r     b22l     34.183p
Rb22s        b22l     b22      1.8274
Lb22s        b22l     b22      5.8167p
Rb23         b22      b23r     1.0889
Lb23         b23r     b23l     29.625p
Rb23s        b23l     b23      651.86m
Lb23s        b23l     b23      10.375p
Rb24         b23      b24r     1.0889
Lb24         b24r     b24l     34.183p
Rb24s        b24l     b24      1.8274
Lb24s        b24l     b24      5.8167p
Rb25         b24      b25r     1.0889
Lb25         b25r     b25l     29.625p
Rb25s        b25l     b25      651.86m
Lb25s        b25l     b25      10.375p
Rb26         b25      b26r     1.0889
Lb26         b26r     b26l     34.183p
Rb26s        b26l     b26      1.8274
Lb26s        b26l     b26      5.8167p
Rb27         b26      b27r     1.0889
Lb27         b27r     b27l     29.625p
Rb27s        b27l     b27      651.86m
Lb27s        b27l     b27      10.375p
Rb28         b27      b28r     1.0889
Lb28         b28r     b28l     34.183p
Rb28s        b28l     b28      1.8274
Lb28s        b28l     b28      5.8167p
Rb29         b28      b29r     1.0889
Lb29         b29r     b29l     29.625p
Rb29s        b29l     b29      651.86m
Lb29s        b29l     b29      10.375p
Rb30         b29      b30r     1.0889
Lb30         b30r     b30l     34.183p
Rb30s        b30l     b_far    1.8274
Lb30s        b30l     b_far    5.8167p
Cb0          b_near   gnd      7.7764f
Rb0d         b_near   b0d      49.18k
Cb0d         b0d      gnd      0.32362f
Cb1          b1       gnd      15.535f
Rb1d         b1       b1d      239.39k
Cb1d         b1d      gnd      0.66483f
Cb2          b2       gnd      15.553f
Rb2d         b2       b2d      24.59k
Cb2d         b2d      gnd      0.64723f
Cb3          b3       gnd      15.535f
Rb3d         b3       b3d      239.39k
Cb3d         b3d      gnd      0.66483f
Cb4          b4       gnd      15.553f
Rb4d         b4       b4d      24.59k
Cb4d         b4d      gnd      0.64723f
Cb5          b5       gnd      15.535f
Rb5d         b5       b5d      239.39k
Cb5d         b5d      gnd      0.66483f
Cb6          b6       gnd      15.553f
Rb6d         b6       b6d      24.59k
Cb6d         b6d      gnd      0.64723f
Cb7          b7       gnd      15.535f
Rb7d         b7       b7d      239.39k
Cb7d         b7d      gnd      0.66483f
Cb8          b8       gnd      15.553f
Rb8d         b8       b8d      24.59k
Cb8d         b8d      gnd      0.64723f
Cb9          b9       gnd      15.535f
Rb9d         b9       b9d      239.39k
Cb9d         b9d      gnd      0.66483f
Cb10         b10      gnd      15.553f
Rb10d        b10      b10d     24.59k
Cb10d        b10d     gnd      0.64723f
Cb11         b11      gnd      15.535f
Rb11d        b11      b11d     239.39k
Cb11d        b11d     gnd      0.66483f
Cb12         b12      gnd      15.553f
Rb12d        b12      b12d     24.59k
Cb12d        b12d     gnd      0.64723f
Cb13         b13      gnd      15.535f
Rb13d        b13      b13d     239.39k
Cb13d        b13d     gnd      0.66483f
Cb14         b14      gnd      15.553f
Rb14d        b14      b14d     24.59k
Cb14d        b14d     gnd      0.64723f
Cb15         b15      gnd      15.535f
Rb15d        b15      b15d     239.39k
Cb15d        b15d     gnd      0.66483f
Cb16         b16      gnd      15.553f
Rb16d        b16      b16d     24.59k
Cb16d        b16d     gnd      0.64723f
Cb17         b17      gnd      15.535f
Rb17d        b17      b17d     239.39k
Cb17d        b17d     gnd      0.66483f
Cb18         b18      gnd      15.553f
Rb18d        b18      b18d     24.59k
Cb18d        b18d     gnd      0.64723f
Cb19         b19      gnd      15.535f
Rb19d        b19      b19d     239.39k
Cb19d        b19d     gnd      0.66483f
Cb20         b20      gnd      15.553f
Rb20d        b20      b20d     24.59k
Cb20d        b20d     gnd      0.64723f
Cb21         b21      gnd      15.535f
Rb21d        b21      b21d     239.39k
Cb21d        b21d     gnd      0.66483f
Cb22         b22      gnd      15.553f
Rb22d        b22      b22d     24.59k
Cb22d        b22d     gnd      0.64723f
Cb23         b23      gnd      15.535f
Rb23d        b23      b23d     239.39k
Cb23d        b23d     gnd      0.66483f
Cb24         b24      gnd      15.553f
Rb24d        b24      b24d     24.59k
Cb24d        b24d     gnd      0.64723f
Cb25         b25      gnd      15.535f
Rb25d        b25      b25d     239.39k
Cb25d        b25d     gnd      0.66483f
Cb26         b26      gnd      15.553f
Rb26d        b26      b26d     24.59k
Cb26d        b26d     gnd      0.64723f
Cb27         b27      gnd      15.535f
Rb27d        b27      b27d     239.39k
Cb27d        b27d     gnd      0.66483f
Cb28         b28      gnd      15.553f
Rb28d        b28      b28d     24.59k
Cb28d        b28d     gnd      0.64723f
Cb29         b29      gnd      15.535f
Rb29d        b29      b29d     239.39k
Cb29d        b29d     gnd      0.66483f
Cb30         b_far    gnd      7.7764f
Rb30d        b_far    b30d     49.18k
Cb30d        b30d     gnd      0.32362f

* ---- coupling ----
Cva0         v_near   a_near   0.9f
Cvb0         v_near   b_near   0.9f
Cva1         v1       a1       1.8f
Cvb1         v1       b1       1.8f
Cva2         v2       a2       1.8f
Cvb2         v2       b2       1.8f
Cva3         v3       a3       1.8f
Cvb3         v3       b3       1.8f
Cva4         v4       a4       1.8f
Cvb4         v4       b4       1.8f
Cva5         v5       a5       1.8f
Cvb5         v5       b5       1.8f
Cva6         v6       a6       1.8f
Cvb6         v6       b6       1.8f
Cva7         v7       a7       1.8f
Cvb7         v7       b7       1.8f
Cva8         v8       a8       1.8f
Cvb8         v8       b8       1.8f
Cva9         v9       a9       1.8f
Cvb9         v9       b9       1.8f
Cva10        v10      a10      1.8f
Cvb10        v10      b10      1.8f
Cva11        v11      a11      1.8f
Cvb11        v11      b11      1.8f
Cva12        v12      a12      1.8f
Cvb12        v12      b12      1.8f
Cva13        v13      a13      1.8f
Cvb13        v13      b13      1.8f
Cva14        v14      a14      1.8f
Cvb14        v14      b14      1.8f
Cva15        v15      a15      1.8f
Cvb15        v15      b15      1.8f
Cva16        v16      a16      1.8f
Cvb16        v16      b16      1.8f
Cva17        v17      a17      1.8f
Cvb17        v17      b17      1.8f
Cva18        v18      a18      1.8f
Cvb18        v18      b18      1.8f
Cva19        v19      a19      1.8f
Cvb19        v19      b19      1.8f
Cva20        v20      a20      1.8f
Cvb20        v20      b20      1.8f
Cva21        v21      a21      1.8f
Cvb21        v21      b21      1.8f
Cva22        v22      a22      1.8f
Cvb22        v22      b22      1.8f
Cva23        v23      a23      1.8f
Cvb23        v23      b23      1.8f
Cva24        v24      a24      1.8f
Cvb24        v24      b24      1.8f
Cva25        v25      a25      1.8f
Cvb25        v25      b25      1.8f
Cva26        v26      a26      1.8f
Cvb26        v26      b26      1.8f
Cva27        v27      a27      1.8f
Cvb27        v27      b27      1.8f
Cva28        v28      a28      1.8f
Cvb28        v28      b28      1.8f
Cva29        v29      a29      1.8f
Cvb29        v29      b29      1.8f
Cva30        v_far    a_far    0.9f
Cvb30        v_far    b_far    0.9f

* ---- micro-bumps ----
Cbump_v_near v_near   gnd      120f
Cbump_v_far  v_far    gnd      120f
Cbump_a_near a_near   gnd      120f
Cbump_a_far  a_far    gnd      120f
Cbump_b_near b_near   gnd      120f
Cbump_b_far  b_far    gnd      120f

.ends channel
