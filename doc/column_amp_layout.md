# column_amp layout plot

The picture column_amp_layout.png beside this note is generated from
build/layout/column_amp.gds by `make layout-plot` (layout/plot.py). Change the
layout script and regenerate it; the picture is never edited by hand.
