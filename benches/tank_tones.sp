* Tank noise as a band of tones
* Seventeen tones 50 MHz apart from 2.0 to 2.8 GHz, each of peak a, with the
* fixed phases 2 pi frac(r k^2). A random source would cut the time step at
* each new sample; these have no breakpoints. Give each tank its own r. The
* default a is the tank's thermal current noise over 50 MHz (4.7 pA/sqrt(Hz)
* from the osc bench's noise run).
.subckt tank_tones p n a=47n r=1.41421356
.func tone(t, k, rr) = sin(2*pi*(2.0e9 + k*50e6)*t + 2*pi*(rr*k*k - floor(rr*k*k)))
b1 p n i = {a}*(tone(time,0,{r})+tone(time,1,{r})+tone(time,2,{r})+tone(time,3,{r})
+ + tone(time,4,{r})+tone(time,5,{r})+tone(time,6,{r})+tone(time,7,{r})
+ + tone(time,8,{r})+tone(time,9,{r})+tone(time,10,{r})+tone(time,11,{r})
+ + tone(time,12,{r})+tone(time,13,{r})+tone(time,14,{r})+tone(time,15,{r})
+ + tone(time,16,{r}))
.ends tank_tones
