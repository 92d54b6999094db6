// Test header: A = 1024 / 64 = 16 C per unit of mu with a shift of 16
localparam int CONVERSION_SHIFT = 16;
localparam int CONVERSION_GAIN = 1024;
localparam int CONVERSION_OFFSET = 0;
