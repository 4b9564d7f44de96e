* noise_rseries.sp: noiseless 50 ohm source into a noisy series resistor at 85 C
.temp 85
vin src 0 dc 0 ac 1
rs src a 50 noisy=0
rser a out 50
rload out 0 1meg noisy=0
.control
set num_threads=1
noise v(out) vin lin 9 2.38e9 2.50e9
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc
.end
