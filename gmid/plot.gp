# gnuplot -c gmid/plot.gp gmid/tables doc/gmid.png
tables = ARG1
set terminal pngcairo size 900,380 font ",10"
set output ARG2
set datafile separator ","
set multiplot layout 1,2
set logscale x
set format x "10^{%L}"
set xlabel "drain current per um of width (A/um)"
set ylabel "gm/ID (1/V)"
set yrange [0:32]
set xrange [1e-11:1e-4]
set grid
set key top right

do for [device in "nfet pfet"] {
    set title sprintf("%s\\_01v8, tt 27 C, |Vds| = 0.9 V", device)
    plot for [length in "l0p5 l1p0 l2p0"] \
        sprintf("%s/%s_01v8_%s_tt.csv", tables, device, length) \
        skip 1 using 2:3 with lines lw 2 \
        title sprintf("L = %s um", length eq "l0p5" ? "0.5" : length eq "l1p0" ? "1" : "2")
}
unset multiplot
