"""Rotaxa: continuous-time filters to sized gm-C blocks on sky130A"""
