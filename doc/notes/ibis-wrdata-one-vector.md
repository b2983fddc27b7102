# One-vector wrdata files refused as the single-scale layout

## Symptom

The IBIS generator's I-V decks write one current with `set wr_singlescale`, and reading the file with `measure.read_wrdata(path, names, layout="single")` raised "header shows the paired layout, single was asked for" (build/ibis/tt_25c/iv/pulldown.dat, first cut of ibis/make_ibis.py). The near-pad pulse decks, which write v(pad) alone, failed the same way through characterise.read_waves.

## Cause

With one vector both layouts have two columns, and the header ("v-sweep i(Vpin)") matches the paired form first, so the reader takes it as paired and then refuses the layout asked for.

## Fix

The generator reads its one-vector files without naming a layout, since both read alike. Files with two or more vectors still name the single layout. benches/measure.py is unchanged.
