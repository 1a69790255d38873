detector smoke
.include ../cells/thz_detector.sp
xdut rfp rfn det 0 thz_detector
vg vg 0 0.45
rp vg rfp 100
rn vg rfn 100
cl det 0 1f
.control
op
print v(det)
.endc
.end
