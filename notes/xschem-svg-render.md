# Looking at a drawn leaf: xschem's SVG comes out blank or half drawn in ImageMagick

**Seen.** `xschem -q -x --svg --plotfile LEAF.svg LEAF.sch` writes a good SVG, but `convert
LEAF.svg LEAF.png` gave a picture with no text at all ("unable to read font `'"), and, for
kalvo_ls and kalvo_mux (about 600 and 700 drawn SVG elements), stopped part way with "vector graphics
nested too deeply" and left the rest of the drawing (all the device reasons) out. kalvo_startup,
about 300, came out whole.

**Cause.** This machine's ImageMagick has only its own SVG renderer (MSVG, no librsvg, no
Inkscape). It does not resolve xschem's `font-family: Sans-Serif`, and it keeps a context per
drawn element up to a fixed depth, so a long SVG overruns it.

**Fix.** Only for looking (schematic PNGs are not committed): replace the font family with
`DejaVu Sans` and pass `-font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf`; split the SVG
into parts of at most about 80 `<path>`, `<circle>` and `<text>` elements each (keeping the
header and the background `<rect>` in the first), convert each part with `-background none` and
flatten the parts onto white. `--tcl 'set dark_colorscheme 0'` gives the light colours.
