Dense ring lost its gain at ss
==============================

To cut the drift we ran the scaled ring's inverters at a higher current
density, since an inverter pair nearer its zero-temperature-coefficient point
no longer speeds up as the die warms. The first try used 12 fins of lvt a
stage for each 80 uA of ring current (144 fins at S = 12), with the diode at
2 uA a fin. At tt the drift fell from 0.073 to 0.010 %/K, but at ss vring
sat at 0.50 V, only 0.165 V below the supply, and the source left
saturation. The ring current then rose 15% from vctrl 0.15 to 0.50 V where
the diode current rose 27%, and Kvco/f fell to 0.33 per volt.

Going back to lvt at a lower density (16 fins per 80 uA) with a 1 uA a fin
diode restored Kvco/f to 0.42 at ss but raised the drift there to
0.059 %/K. The ring now uses slvt inverters at 10 fins per 80 uA. The lower
threshold keeps vring near 0.49 V at ss with the same density, and the drift
at band 16 came out at 0.020 %/K at tt.
