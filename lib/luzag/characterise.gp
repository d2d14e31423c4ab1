set terminal svg size 800,1000 dynamic noenhanced font 'sans,12'
set grid
set key top left
data(l) = sprintf('%s/%s-l%s.dat', folder, stem, l)

# transconductance and its derivatives
set output sprintf('%s/%s-g.svg', folder, stem)
set multiplot layout 3,1 title sprintf('%s at tt, %s', title, bias)
set xlabel 'VGS (V)'
set ylabel 'g1 (mS)'
plot for [l in lengths] data(l) using 1:($3 * 1e3) with lines title sprintf('L %s um', l)
set ylabel 'g2 (mA/V^2)'
plot for [l in lengths] data(l) using 1:($4 * 1e3) with lines title sprintf('L %s um', l)
set ylabel 'g3 (mA/V^3)'
plot for [l in lengths] data(l) using 1:($5 * 1e3) with lines title sprintf('L %s um', l)
unset multiplot

# noise excess factor at 10 MHz
set terminal svg size 800,500 dynamic noenhanced font 'sans,12'
set output sprintf('%s/%s-nef.svg', folder, stem)
set title sprintf('%s at tt, %s, 10 MHz', title, bias)
set logscale x
set format x '%.0e'
set xlabel 'ID (A)'
set ylabel 'NEF'
set yrange [0:*]
plot for [l in lengths] data(l) using 2:6 with lines title sprintf('L %s um', l)
unset output
