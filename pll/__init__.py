"""runfabricclock benches, measurements and model"""
