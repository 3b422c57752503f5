* channel blocks; the listed leaf cells are supplied by the sign-off tool
.include ip/prcell.sp
.include ip/fbnet.sp
.include ip/replica.sp
.include ip/trimdac.sp
.include ip/fbcore.sp
.include ip/ota.sp
.include ip/ibias.sp
.include ip/clamp.sp
.include ip/bufcol.sp
.include ip/channel.sp
