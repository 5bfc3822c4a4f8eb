name: audio_band_4ms
kit: sky130
supply_v: {min: 1.62, nominal: 1.8
bits: 6
