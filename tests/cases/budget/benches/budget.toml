# Budget of the tiny case, well above its plan of 543,720 device-points
[device_points]
tiny = 600e3
