# Budget of the tiny case, well above its plan of 527,160 device-points and 13.18 CPU seconds
[device_points]
tiny = 600e3

[cpu_seconds]
tiny = 20

[cost_us.tiny]
sw = 25
