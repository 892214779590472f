"""Loop models"""
