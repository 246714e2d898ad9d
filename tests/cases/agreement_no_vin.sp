Conversion deck without an input
.include spice/areflip.spice
.param release=0.8u
.end
