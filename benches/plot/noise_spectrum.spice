* cocshaper noise spectrum at out: the noise bench, with its spectrum written for the plot
.include ../noise.spice

.control
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum
.endc
