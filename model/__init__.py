"""Peak-distortion model of the write and read eyes"""
