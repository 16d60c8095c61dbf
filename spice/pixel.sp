* esphal pixel model
*-----------------------------------------------------------------------
* pixel.sp : source follower and column line, bench model
*-----------------------------------------------------------------------
* A row of n pixels lumped: n source followers in parallel on n lines.

.subckt pixel line source n=1
rfollower source line {5k / n}
cline     line   0    {1p * n}
.ends pixel
