- name: audio_band_4ms
- kit: sky130
- bits: 6
