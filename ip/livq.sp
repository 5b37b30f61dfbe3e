* livq bandpass filter top
.subckt livq in out vtune iref vdd vss

* bias and the replica's regulating amplifier, small pair for little coupling into vds
XBIAS vtune iref vdd vss vds vg0 vbp vbpc vba vbs vbl xr gr vnw livq_bias
XBAMP vds xr gr vdd vss vba vnw livq_ampv

* two stagger-tuned biquads and the follower
* The biquads' amplifiers take the replica's held drain xr, not the filtered vds, so their gates cannot
* pump the 1.5 MOhm line at power-up.
XA in va vdd vss xr vbp vbpc vba vbl vnw livq_bqa
XB va vb vdd vss xr vbp vbpc vba vbl vnw livq_bqb
XBUF vb out vdd vss vbs livq_buf

* wire loads, estimated, with the follower's p-well junction on out (0.15 pF)
CWVA va vss 30f
CWVB vb vss 30f
CWOUT out vss 170f

.ends livq
