* offset trim search
.include search.spice
.end
