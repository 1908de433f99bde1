kind = "fill"
about = "filler"
sites = 1
ports = ["VGND", "VPWR", "VNB", "VPB"]
