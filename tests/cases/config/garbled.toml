[library]
cells = ["INVx1"
flavours = ["R"]
