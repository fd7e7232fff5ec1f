from locan.primitives.layout import Layout, ParameterError
from locan.primitives.mos import MosParams, draw_mos
from locan.primitives.ring import RingParams, draw_ring
