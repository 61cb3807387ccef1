data = ARG1
images = ARG2
load data."/settings.gp"

set terminal pngcairo size 640,400 font "sans,9" noenhanced
defaults = 'reset; set grid lc rgb "#dddddd"; set key box opaque'

# CONVERSION GAIN
if (exists("gain_min")) {
    eval defaults
    set output images."/gain.png"
    set title "Conversion gain at 4 MHz, ".run_label
    set xlabel "Corner"
    set ylabel "Gain (dB)"
    set xrange [0.5:words(gain_corners) + 0.5]
    set xtics ()
    do for [index = 1:words(gain_corners)] {
        set xtics add (word(gain_corners, index) index)
    }
    set yrange [gain_min - 2:*]
    set key bottom right
    plot data."/gain.dat" using 1:3 with linespoints pt 7 ps 1.2 lw 2 title "extracted core", \
         gain_min with lines dt 2 lw 2 lc rgb "red" title "limit"
    unset output
}

# BASEBAND RESPONSE
if (exists("baseband_corners")) {
    eval defaults
    set output images."/baseband.png"
    set title "Baseband response of the model, ".run_label
    set xlabel "Baseband frequency (Hz)"
    set ylabel "Gain (dB)"
    set logscale x
    set format x "%.0s%c"
    set key bottom left
    plot for [corner in baseband_corners] data."/baseband_".corner.".dat" using 1:2 with lines lw 2 title corner
    unset output
}

# WAKE-UP
# The enables are stacked 2 V apart, so that their edges can be read
# against the outputs below.
if (exists("wakeup_corner")) {
    eval defaults
    set output images."/wakeup.png"
    set multiplot layout 2,1 title "Wake-up from EN at ".wakeup_corner.", ".run_label
    set lmargin 10
    set autoscale xfix
    set format x ""
    set ylabel "Enables"
    set ytics ("EN" 0, "BIAS_EN" 2, "CLAMP" 4, "READY" 6)
    set yrange [-0.5:7.8]
    unset key
    plot data."/wakeup.dat" using ($1*1e6):2 with lines lw 2, \
         "" using ($1*1e6):($5 + 2) with lines lw 2, \
         "" using ($1*1e6):($4 + 4) with lines lw 2, \
         "" using ($1*1e6):($3 + 6) with lines lw 2
    set format x "%g"
    set xlabel "Time (us)"
    set ylabel "Output (V)"
    set ytics auto
    set yrange [*:*]
    set key bottom right
    plot data."/wakeup.dat" using ($1*1e6):6 with lines lw 1.5 title "OUT_IP", \
         "" using ($1*1e6):7 with lines lw 1.5 title "OUT_IN", \
         "" using ($1*1e6):8 with lines lw 1.5 title "OUT_QP", \
         "" using ($1*1e6):9 with lines lw 1.5 title "OUT_QN"
    unset multiplot
    unset output
}
